# Lane bench: stage lines hidden under signoff sim

The lane, model and budget benches first wrote their stage lines to standard error alone, but `make lane` still showed nothing until the figures at the end. `signoff sim` keeps a command bench's standard output and standard error in the run's `command.log` and prints only its own summary, so the lines never reached the terminal. The log is written as the command runs. `make lane` and `make budget` therefore follow it with `tail -F --pid` while `signoff sim` runs and show the lines that start with the bench's name, and the target's status stays that of `signoff sim`. A hand test with a short command bench (`logic_reset`) and a bench that wrote to standard error, paused and exited 3 showed each line within a second and the failing status passed on.
