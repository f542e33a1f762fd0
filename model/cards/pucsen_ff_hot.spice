* pucsen model card, corner ff_hot
* Written by make model-cards (benches/model_card.py) from the model bench's fits, so rerun
* the target rather than editing the card. Run: signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/model_cards --at nominal_gain=8,24
* Compile model/pucsen.va with openvaf, load it with pre_osdi and instantiate
* N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model
.model pucsen_model pucsen
+ c_load=5.22791e-14
+ curve24=0.00249008
+ curve8=0.000553046
+ f_psr_roll=1e+09
+ fp_psr24=213522
+ fp_psr8=219041
+ gain24=23.9804
+ gain8=7.99263
+ i_bias=1.01071e-05
+ i_quiescent=0.000368744
+ i_sense=5.18809e-05
+ offset24=-0.00143098
+ offset8=-0.00333542
+ out_high=3.115
+ out_low=0.0387766
+ psr0_24=0.000204368
+ psr0_8=0.000616611
+ psr1_24=6.56559e-10
+ psr1_8=1.89817e-09
+ psr2_24=2.13993e-17
+ psr2_8=4.64432e-17
+ psr3_24=-4.01568e-25
+ psr3_8=-6.85158e-25
+ r_clamp=10.0483
+ r_load=8786.78
+ r_pin=5000
+ r_sense=10.0483
+ t1_buffer_0=1.33829e-09
+ t1_buffer_10=1.32007e-09
+ t1_buffer_50=1.31641e-09
+ t1_buffer_90=1.31404e-09
+ t1_vi24_0=5.8416e-09
+ t1_vi24_10=5.20602e-09
+ t1_vi24_50=4.13779e-09
+ t1_vi24_90=3.72052e-09
+ t1_vi8_0=5.46229e-09
+ t1_vi8_10=4.89977e-09
+ t1_vi8_50=3.92879e-09
+ t1_vi8_90=3.54185e-09
+ t2_buffer_0=4.11779e-10
+ t2_buffer_10=4.36006e-10
+ t2_buffer_50=4.99608e-10
+ t2_buffer_90=5.06855e-10
+ t2_vi24_0=3.17743e-09
+ t2_vi24_10=2.90401e-09
+ t2_vi24_50=2.46536e-09
+ t2_vi24_90=2.29841e-09
+ t2_vi8_0=3.12992e-09
+ t2_vi8_10=2.89813e-09
+ t2_vi8_50=2.50681e-09
+ t2_vi8_90=2.35522e-09
+ tz_buffer_0=-4.33176e-10
+ tz_buffer_10=-4.19661e-10
+ tz_buffer_50=-3.91482e-10
+ tz_buffer_90=-3.82742e-10
+ tz_vi24_0=-1.09991e-09
+ tz_vi24_10=-1.13967e-09
+ tz_vi24_50=-1.16626e-09
+ tz_vi24_90=-1.15873e-09
+ tz_vi8_0=-1.39073e-09
+ tz_vi8_10=-1.40792e-09
+ tz_vi8_50=-1.41754e-09
+ tz_vi8_90=-1.40584e-09
+ v_pin=1.10481
+ vin_nominal=3.6
