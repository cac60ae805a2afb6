# ffe bench: the post tap's compression could not be reached through the delay line

The first version of the ffe bench swept the pads with the summing nodes held and read each tap's compression from its own input voltage. The pre and main taps compressed, but the post tap's input stopped at about 380 mVppd because the buffer and both sections saturate first, so the 1 dB search found nothing and the bench printed a value from the noise around zero input.

The bench now carries a second ffe_taps instance whose inputs come from ideal sources at the buffer's and sections' output CM (taken from the operating point) and whose summing nodes are held at 0.85 V. The compression search also changed from the ratio io / (g0 vi), which is undefined at zero input, to the zero of |io| - 0.891 |g0 vi|.
