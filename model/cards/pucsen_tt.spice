* pucsen model card, corner tt
* Written by make model-cards (benches/model_card.py) from the model bench's fits, so rerun
* the target rather than editing the card. Run: signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/model_cards --at nominal_gain=8,24
* Compile model/pucsen.va with openvaf, load it with pre_osdi and instantiate
* N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model
.model pucsen_model pucsen
+ c_load=5.28284e-14
+ curve24=0.00126848
+ curve8=0.000386907
+ f_psr_roll=1e+09
+ fp_psr24=725679
+ fp_psr8=761976
+ gain24=23.9879
+ gain8=7.99551
+ i_bias=1.0028e-05
+ i_quiescent=0.000364315
+ i_sense=5.13229e-05
+ offset24=-0.000554488
+ offset8=-0.000652035
+ out_high=2.85702
+ out_low=0.0276978
+ psr0_24=0.000254899
+ psr0_8=0.000756781
+ psr1_24=2.79143e-10
+ psr1_8=7.63831e-10
+ psr2_24=7.98976e-18
+ psr2_8=1.80372e-17
+ psr3_24=-9.60602e-26
+ psr3_8=-1.67316e-25
+ r_clamp=10.8148
+ r_load=9579.63
+ r_pin=5000
+ r_sense=10.8148
+ t1_buffer_0=1.52473e-09
+ t1_buffer_10=1.48423e-09
+ t1_buffer_50=1.39844e-09
+ t1_buffer_90=1.37123e-09
+ t1_vi24_0=4.70095e-09
+ t1_vi24_10=4.28134e-09
+ t1_vi24_50=3.5391e-09
+ t1_vi24_90=3.24147e-09
+ t1_vi8_0=4.72067e-09
+ t1_vi8_10=4.32758e-09
+ t1_vi8_50=3.62034e-09
+ t1_vi8_90=3.33675e-09
+ t2_buffer_0=1.81302e-22
+ t2_buffer_10=1.66362e-22
+ t2_buffer_50=1.38926e-22
+ t2_buffer_90=1.2756e-22
+ t2_vi24_0=2.30368e-09
+ t2_vi24_10=2.13316e-09
+ t2_vi24_50=1.86237e-09
+ t2_vi24_90=1.75862e-09
+ t2_vi8_0=2.55166e-09
+ t2_vi8_10=2.39236e-09
+ t2_vi8_50=2.12381e-09
+ t2_vi8_90=2.01683e-09
+ tz_buffer_0=-3.62652e-11
+ tz_buffer_10=-5.02491e-11
+ tz_buffer_50=-9.25038e-11
+ tz_buffer_90=-1.00994e-10
+ tz_vi24_0=-1.00549e-09
+ tz_vi24_10=-1.02874e-09
+ tz_vi24_50=-1.03199e-09
+ tz_vi24_90=-1.01566e-09
+ tz_vi8_0=-1.18687e-09
+ tz_vi8_10=-1.19734e-09
+ tz_vi8_50=-1.18873e-09
+ tz_vi8_90=-1.16468e-09
+ v_pin=0.880038
+ vin_nominal=3.3
