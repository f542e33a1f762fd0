* pucsen model card, corner ss_cold
* Written by make model-cards (benches/model_card.py) from the model bench's fits, so rerun
* the target rather than editing the card. Run: signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/model_cards --at nominal_gain=8,24
* Compile model/pucsen.va with openvaf, load it with pre_osdi and instantiate
* N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model
.model pucsen_model pucsen
+ c_load=5.39323e-14
+ curve24=0.000837654
+ curve8=0.000212446
+ f_psr_roll=1e+09
+ fp_psr24=1.32913e+06
+ fp_psr8=1.35811e+06
+ gain24=23.9892
+ gain8=7.99606
+ i_bias=9.92755e-06
+ i_quiescent=0.000357472
+ i_sense=5.06849e-05
+ offset24=0.000278559
+ offset8=0.00203242
+ out_high=2.9926
+ out_low=0.0219752
+ psr0_24=0.000293148
+ psr0_8=0.000870613
+ psr1_24=2.22692e-10
+ psr1_8=6.04067e-10
+ psr2_24=5.4196e-18
+ psr2_8=1.26407e-17
+ psr3_24=-4.73548e-26
+ psr3_8=-8.92471e-26
+ r_clamp=13.0911
+ r_load=10415.1
+ r_pin=5000
+ r_sense=13.0911
+ t1_buffer_0=5.3752e-09
+ t1_buffer_10=5.36331e-09
+ t1_buffer_50=5.42496e-09
+ t1_buffer_90=5.43052e-09
+ t1_vi24_0=4.12569e-09
+ t1_vi24_10=3.80857e-09
+ t1_vi24_50=3.21691e-09
+ t1_vi24_90=2.97586e-09
+ t1_vi8_0=4.48521e-09
+ t1_vi8_10=4.17813e-09
+ t1_vi8_50=3.59657e-09
+ t1_vi8_90=3.35916e-09
+ t2_buffer_0=2.19617e-09
+ t2_buffer_10=2.1789e-09
+ t2_buffer_50=2.17116e-09
+ t2_buffer_90=2.15955e-09
+ t2_vi24_0=1.65847e-09
+ t2_vi24_10=1.53428e-09
+ t2_vi24_50=1.34704e-09
+ t2_vi24_90=1.27992e-09
+ t2_vi8_0=2.20957e-09
+ t2_vi8_10=2.07693e-09
+ t2_vi8_50=1.84744e-09
+ t2_vi8_90=1.75957e-09
+ tz_buffer_0=3.78575e-09
+ tz_buffer_10=3.7848e-09
+ tz_buffer_50=3.86433e-09
+ tz_buffer_90=3.87673e-09
+ tz_vi24_0=-1.0413e-09
+ tz_vi24_10=-1.05285e-09
+ tz_vi24_50=-1.05121e-09
+ tz_vi24_90=-1.03405e-09
+ tz_vi8_0=-1.07606e-09
+ tz_vi8_10=-1.07924e-09
+ tz_vi8_50=-1.07209e-09
+ tz_vi8_90=-1.05151e-09
+ v_pin=0.679459
+ vin_nominal=3
