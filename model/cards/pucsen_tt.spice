* pucsen model card, corner tt
* Written by make model-cards (benches/model_card.py) from the model bench's fits, so rerun
* the target rather than editing the card. Run: signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/model_cards --at nominal_gain=8,24
* Compile model/pucsen.va with openvaf, load it with pre_osdi and instantiate
* N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model
.model pucsen_model pucsen
+ c_load=6.86448e-14
+ curve24=0.00408021
+ curve8=0.00139588
+ f_psr_roll=1e+09
+ fp_psr24=1.01627e+06
+ fp_psr8=939529
+ gain24=23.9862
+ gain8=7.99489
+ i_bias=1.0028e-05
+ i_quiescent=0.000298286
+ i_sense=4.12816e-05
+ offset24=-0.000469074
+ offset8=-0.000537978
+ out_high=2.89268
+ out_low=0.0342082
+ psr0_24=0.000269834
+ psr0_8=0.000790056
+ psr1_24=1.71754e-10
+ psr1_8=3.80394e-10
+ psr2_24=-2.84367e-18
+ psr2_8=-2.47983e-17
+ psr3_24=-1.59934e-25
+ psr3_8=-4.04492e-25
+ r_clamp=10.8145
+ r_load=9581.09
+ r_pin=5000
+ r_sense=10.8145
+ t1_buffer_0=3.18276e-09
+ t1_buffer_10=3.15947e-09
+ t1_buffer_50=3.13313e-09
+ t1_buffer_90=3.12851e-09
+ t1_vi24_0=6.44387e-09
+ t1_vi24_10=5.84671e-09
+ t1_vi24_50=4.81878e-09
+ t1_vi24_90=4.43363e-09
+ t1_vi8_0=6.01169e-09
+ t1_vi8_10=5.53673e-09
+ t1_vi8_50=4.71952e-09
+ t1_vi8_90=4.40013e-09
+ t2_buffer_0=1.60379e-09
+ t2_buffer_10=1.58939e-09
+ t2_buffer_50=1.57953e-09
+ t2_buffer_90=1.57334e-09
+ t2_vi24_0=1.76368e-09
+ t2_vi24_10=1.47133e-09
+ t2_vi24_50=9.85421e-10
+ t2_vi24_90=9.26427e-10
+ t2_vi8_0=2.41886e-09
+ t2_vi8_10=2.23202e-09
+ t2_vi8_50=1.92519e-09
+ t2_vi8_90=1.81257e-09
+ tz_buffer_0=-8.36295e-12
+ tz_buffer_10=-6.71686e-12
+ tz_buffer_50=-7.47274e-12
+ tz_buffer_90=-4.5416e-12
+ tz_vi24_0=-1.36729e-09
+ tz_vi24_10=-1.40948e-09
+ tz_vi24_50=-1.44077e-09
+ tz_vi24_90=-1.40884e-09
+ tz_vi8_0=-1.04647e-09
+ tz_vi8_10=-1.04078e-09
+ tz_vi8_50=-9.93363e-10
+ tz_vi8_90=-9.54375e-10
+ v_pin=0.880039
+ vin_nominal=3.3
