* pucsen model card, corner ff_cold
* Written by make model-cards (benches/model_card.py) from the model bench's fits, so rerun
* the target rather than editing the card. Run: signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/model_cards --at nominal_gain=8,24
* Compile model/pucsen.va with openvaf, load it with pre_osdi and instantiate
* N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model
.model pucsen_model pucsen
+ c_load=7.58913e-14
+ curve24=0.0105628
+ curve8=0.00372827
+ fp_psr24=561696
+ fp_psr8=578854
+ gain24=23.9738
+ gain8=7.98989
+ i_bias=1.00841e-05
+ i_quiescent=0.000304964
+ i_sense=4.16127e-05
+ offset24=-0.00138672
+ offset8=-0.00360443
+ out_high=3.16353
+ out_low=0.0232156
+ psr0_24=0.000306779
+ psr0_8=0.00089475
+ psr1_24=2.78511e-10
+ psr1_8=5.97912e-10
+ psr2_24=4.97409e-18
+ psr2_8=-3.63187e-17
+ psr3_24=-1.81083e-25
+ psr3_8=-4.34113e-25
+ r_clamp=7.29716
+ r_load=8676.67
+ r_pin=5000
+ r_sense=7.29716
+ t1_buffer_0=2.36858e-09
+ t1_buffer_10=2.35479e-09
+ t1_buffer_50=2.33274e-09
+ t1_buffer_90=2.32653e-09
+ t1_vi24_0=4.6274e-09
+ t1_vi24_10=4.20028e-09
+ t1_vi24_50=3.52963e-09
+ t1_vi24_90=3.27533e-09
+ t1_vi8_0=4.50984e-09
+ t1_vi8_10=4.16642e-09
+ t1_vi8_50=3.59857e-09
+ t1_vi8_90=3.38354e-09
+ t2_buffer_0=1.27736e-09
+ t2_buffer_10=1.26707e-09
+ t2_buffer_50=1.25975e-09
+ t2_buffer_90=1.25308e-09
+ t2_vi24_0=6.42956e-10
+ t2_vi24_10=5.87854e-10
+ t2_vi24_50=8.23709e-10
+ t2_vi24_90=8.733e-10
+ t2_vi8_0=2.09953e-09
+ t2_vi8_10=2.00994e-09
+ t2_vi8_50=1.87401e-09
+ t2_vi8_90=1.82245e-09
+ tz_buffer_0=-4.15847e-11
+ tz_buffer_10=-4.11213e-11
+ tz_buffer_50=-4.46206e-11
+ tz_buffer_90=-4.26538e-11
+ tz_vi24_0=-1.37311e-09
+ tz_vi24_10=-1.35072e-09
+ tz_vi24_50=-1.22884e-09
+ tz_vi24_90=-1.16741e-09
+ tz_vi8_0=-8.00211e-10
+ tz_vi8_10=-7.67898e-10
+ tz_vi8_50=-6.85906e-10
+ tz_vi8_90=-6.39967e-10
+ v_pin=1.03096
+ vin_nominal=3.6
