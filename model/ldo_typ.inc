* Parameter set of model/ldo.va, written by model/fit.tcl from block benches at 27 C
* phase margin at 1e-05 A load: bench 60.63 deg, fitted loop 60.44 deg
* phase margin at 0.001 A load: bench 61.80 deg, fitted loop 62.47 deg
* phase margin at 0.005 A load: bench 65.06 deg, fitted loop 64.55 deg
* amplifier gm at 1e-05 A load: 1.398e-06 S for the crossover, pair law 1.401e-06 S
* amplifier gm at 0.001 A load: 1.751e-05 S for the crossover, pair law 1.712e-05 S
* amplifier gm at 0.005 A load: 2.358e-05 S for the crossover, pair law 2.407e-05 S
.model ldo_fit mekvo_ldo
+ i_tail0=7.84012e-08
+ i_copy_max=6.1153e-06
+ n_ea=1.45723
+ i_spec_ea=3.7783e-07
+ va_ea=1000
+ c_gate=4.02221e-13
+ c_mirror=2e-13
+ c_fb=5.45176e-13
+ is_pass=0.000100118
+ vt_pass=0.584922
+ n_pass=1.39666
+ lambda_pass=0.0752998
+ c_pass_off=4.64296e-13
+ c_pass_on=1.11205e-12
+ ratio=0.5
+ r_div=597019
+ i_detector=8.49347e-08
+ tau_boost=1.35234e-08
+ gain_down=3.77503
+ gain_up=10.155
+ i_dead_down=7.64412e-07
+ i_dead_up=1.01922e-06
+ i_guard_down=3.05765e-06
+ i_guard_up=3.05765e-06
+ i_idle=6.1607e-12
+ vsg_light=0.519268
+ vsg_full=1.08436
+ iq0=5.65282e-06
+ vin_q=1.799
