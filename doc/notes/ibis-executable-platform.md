# IBIS file: the executable's platform field

The receiver's `[Algorithmic Model]` was first written as `Executable Linux_gcc_x86_64 mekar_rx_ami.so mekar_rx.ami`. pyibis-ami 10 failed to parse the whole file on that line, because it reads Platform_Compiler_Bits as three fields separated by underscores with 32 or 64 last, and `x86_64` puts a fourth underscore in. The line now reads `Executable Linux_gcc_64 mekar_rx_ami.so mekar_rx.ami`. The library and `.ami` names are unchanged, so the AMI build needs no change.
