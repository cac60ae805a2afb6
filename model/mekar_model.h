/* MEKAR lane model, C interface for DPI-C and the evaluator */
#ifndef MEKAR_MODEL_H
#define MEKAR_MODEL_H

#ifdef __cplusplus
extern "C" {
#endif

int mekar_model_open(const char *params, int noise_seed);
void mekar_model_prbs(int mode);
void mekar_model_mismatch(int seed);
void mekar_model_set_offset(int slicer, double volts);
void mekar_model_set_amp_offset(int phase, double volts);
void mekar_model_word(int tap_m1, int tap_0, int tap_p1, int spacing, int cal_short,
                      int thr_ehp, int thr_ehn, int thr_ee, int thr_ohp, int thr_ohn, int thr_oe,
                      int amp_e, int amp_o, int *dout, int *eout);
double mekar_model_offset(int slicer);
double mekar_model_amp_offset(int phase);
double mekar_model_sample_s(void);
double mekar_model_time_s(void);
int mekar_model_best(int spacing, int swing, int *tap_m1, int *tap_0, int *tap_p1, int *h1);
double mekar_model_margin(int tap_m1, int tap_0, int tap_p1, int spacing, int h1);
double mekar_model_eye(int tap_m1, int tap_0, int tap_p1, int spacing, int h1);
void mekar_model_close(void);

#ifdef __cplusplus
}
#endif

#endif
