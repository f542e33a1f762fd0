* pucsen model card, corner ff_hot
* Written by make model-cards (benches/model_card.py) from the model bench's fits, so rerun
* the target rather than editing the card. Run: signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/model_cards --at nominal_gain=8,24
* Compile model/pucsen.va with openvaf, load it with pre_osdi and instantiate
* N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model
.model pucsen_model pucsen
+ c_load=6.93056e-14
+ curve24=0.0109758
+ curve8=0.0035558
+ f_psr_roll=1e+09
+ fp_psr24=211629
+ fp_psr8=200937
+ gain24=23.971
+ gain8=7.98926
+ i_bias=1.01071e-05
+ i_quiescent=0.000301781
+ i_sense=4.17425e-05
+ offset24=-0.0013329
+ offset8=-0.00319051
+ out_high=3.15251
+ out_low=0.0469165
+ psr0_24=0.000204101
+ psr0_8=0.000622416
+ psr1_24=6.03267e-10
+ psr1_8=1.69899e-09
+ psr2_24=-2.66971e-18
+ psr2_8=-1.07137e-16
+ psr3_24=-9.54464e-25
+ psr3_8=-2.17527e-24
+ r_clamp=10.048
+ r_load=8787.35
+ r_pin=5000
+ r_sense=10.048
+ t1_buffer_0=3.49918e-09
+ t1_buffer_10=3.45315e-09
+ t1_buffer_50=3.41222e-09
+ t1_buffer_90=3.40534e-09
+ t1_vi24_0=8.59414e-09
+ t1_vi24_10=7.66117e-09
+ t1_vi24_50=6.11399e-09
+ t1_vi24_90=5.53518e-09
+ t1_vi8_0=7.38481e-09
+ t1_vi8_10=6.66177e-09
+ t1_vi8_50=5.46743e-09
+ t1_vi8_90=5.01211e-09
+ t2_buffer_0=2.18145e-09
+ t2_buffer_10=2.16288e-09
+ t2_buffer_50=2.14873e-09
+ t2_buffer_90=2.14232e-09
+ t2_vi24_0=3.68478e-09
+ t2_vi24_10=3.25118e-09
+ t2_vi24_50=2.55256e-09
+ t2_vi24_90=2.3036e-09
+ t2_vi8_0=3.48922e-09
+ t2_vi8_10=3.17461e-09
+ t2_vi8_50=2.66508e-09
+ t2_vi8_90=2.47938e-09
+ tz_buffer_0=2.25079e-11
+ tz_buffer_10=2.7292e-11
+ tz_buffer_50=2.92945e-11
+ tz_buffer_90=3.37238e-11
+ tz_vi24_0=-1.16819e-09
+ tz_vi24_10=-1.25137e-09
+ tz_vi24_50=-1.36291e-09
+ tz_vi24_90=-1.37159e-09
+ tz_vi8_0=-1.19268e-09
+ tz_vi8_10=-1.20317e-09
+ tz_vi8_50=-1.18521e-09
+ tz_vi8_90=-1.15715e-09
+ v_pin=1.10481
+ vin_nominal=3.6
