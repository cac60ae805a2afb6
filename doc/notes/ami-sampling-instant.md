# AMI library: sampling instant one step early

The first build of the library found its sampling instant 15.6 ps (one table step) before the model's, 14.375 ns against 14.391 ns on a typical fit, and its pulse differed from the model's by 2 % of the peak. The one-UI box summed the impulse by the rectangle rule, which puts each sum half a step late, and the peak search then took the sample before. Both the library and the lane's driver now integrate by the trapezoid rule. The instant then equals the model's at every corner, and the pulse differs by 0.9 % of its peak on that fit and 0.4 % on the typical lane bench's fit.
