// DPI-C imports of the lane model (model/mekar_model.h)
import "DPI-C" function int mekar_model_open(input string params, input int noise_seed);
import "DPI-C" function void mekar_model_prbs(input int mode);
import "DPI-C" function void mekar_model_mismatch(input int seed);
import "DPI-C" function void mekar_model_set_offset(input int slicer, input real volts);
import "DPI-C" function void mekar_model_set_amp_offset(input int phase, input real volts);
import "DPI-C" function void mekar_model_word(input int tap_m1, input int tap_0, input int tap_p1,
    input int spacing, input int cal_short, input int thr_ehp, input int thr_ehn, input int thr_ee,
    input int thr_ohp, input int thr_ohn, input int thr_oe, input int amp_e, input int amp_o,
    output int dout, output int eout);
import "DPI-C" function real mekar_model_offset(input int slicer);
import "DPI-C" function real mekar_model_amp_offset(input int phase);
import "DPI-C" function real mekar_model_sample_s();
import "DPI-C" function real mekar_model_time_s();
import "DPI-C" function int mekar_model_best(input int spacing, input int swing, output int tap_m1,
    output int tap_0, output int tap_p1, output int h1);
import "DPI-C" function real mekar_model_margin(input int tap_m1, input int tap_0, input int tap_p1,
    input int spacing, input int h1);
import "DPI-C" function real mekar_model_eye(input int tap_m1, input int tap_0, input int tap_p1,
    input int spacing, input int h1);
import "DPI-C" function void mekar_model_close();
