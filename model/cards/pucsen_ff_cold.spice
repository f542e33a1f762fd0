* pucsen model card, corner ff_cold
* Written by make model-cards (benches/model_card.py) from the model bench's fits, so rerun
* the target rather than editing the card. Run: signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/model_cards --at nominal_gain=8,24
* Compile model/pucsen.va with openvaf, load it with pre_osdi and instantiate
* N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model
.model pucsen_model pucsen
+ c_load=5.1685e-14
+ curve24=0.00604072
+ curve8=0.0020836
+ f_psr_roll=1e+09
+ fp_psr24=727706
+ fp_psr8=768450
+ gain24=23.9787
+ gain8=7.99174
+ i_bias=1.00841e-05
+ i_quiescent=0.00037185
+ i_sense=5.17177e-05
+ offset24=-0.0014794
+ offset8=-0.0037507
+ out_high=3.12763
+ out_low=0.0165661
+ psr0_24=0.000296827
+ psr0_8=0.000873033
+ psr1_24=2.88805e-10
+ psr1_8=8.03949e-10
+ psr2_24=5.95381e-18
+ psr2_8=1.44945e-17
+ psr3_24=-6.98884e-26
+ psr3_8=-1.17024e-25
+ r_clamp=7.29734
+ r_load=8680.46
+ r_pin=5000
+ r_sense=7.29734
+ t1_buffer_0=1.07975e-09
+ t1_buffer_10=1.04924e-09
+ t1_buffer_50=9.91813e-10
+ t1_buffer_90=9.80456e-10
+ t1_vi24_0=3.55228e-09
+ t1_vi24_10=3.24371e-09
+ t1_vi24_50=2.7152e-09
+ t1_vi24_90=2.51353e-09
+ t1_vi8_0=3.52719e-09
+ t1_vi8_10=3.20389e-09
+ t1_vi8_50=2.66736e-09
+ t1_vi8_90=2.49187e-09
+ t2_buffer_0=1.27317e-22
+ t2_buffer_10=1.14607e-22
+ t2_buffer_50=9.05352e-23
+ t2_buffer_90=8.12434e-23
+ t2_vi24_0=1.97525e-09
+ t2_vi24_10=1.87723e-09
+ t2_vi24_50=1.68462e-09
+ t2_vi24_90=1.60445e-09
+ t2_vi8_0=2.1594e-09
+ t2_vi8_10=2.07103e-09
+ t2_vi8_50=1.90651e-09
+ t2_vi8_90=1.8218e-09
+ tz_buffer_0=-1.09682e-10
+ tz_buffer_10=-1.2167e-10
+ tz_buffer_50=-1.48598e-10
+ tz_buffer_90=-1.47387e-10
+ tz_vi24_0=-8.58543e-10
+ tz_vi24_10=-8.40629e-10
+ tz_vi24_50=-7.93261e-10
+ tz_vi24_90=-7.58515e-10
+ tz_vi8_0=-1.09338e-09
+ tz_vi8_10=-1.10241e-09
+ tz_vi8_50=-1.074e-09
+ tz_vi8_90=-1.01757e-09
+ v_pin=1.03096
+ vin_nominal=3.6
