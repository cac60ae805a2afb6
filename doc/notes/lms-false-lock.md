# lms: false lock on a channel with a large pre-cursor

Before the fitted parameter files existed, the logic bench ran on a stand-in parameter file whose channel pulse had a pre-cursor of 46 % of its main cursor and an inner eye of at most about 50 mV. On it, a few of the 20 mismatch seeds and one slow bring-up let c-1 walk from about -23 to the -63 rail while c+1 went to zero or above. The pre tap then carried a larger cursor than the main tap, the decisions followed the wrong bit, and the PRBS7 checker saw about half the bits wrong. The walk started from a good set of weights, in the main LMS and in the short LMS after the second calibration. With that channel's main tap at 63 the data level was out of reach too.

We now lower `dlev` when the main tap sits at full code. Starting the main LMS from the weights that the search had found did not stop the walk, and removing each block's mean error from the c-1 and c+1 correlations made the walk more frequent, so both were taken out again. On a stand-in with a 6 % pre-cursor, and on the fitted parameter files at every corner, every case passes. The reset value of `dlev` is 44 steps (90 mV), near release one's lane at full main code, and a lane with less gain lowers it during training. The bench counts a lock whose pre or post tap outweighs the main tap as a failure, and every bring-up case checks the PRBS so that such a lock is never counted as a pass.
