* pucsen model card, corner ss_hot
* Written by make model-cards (benches/model_card.py) from the model bench's fits, so rerun
* the target rather than editing the card. Run: signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/model_cards --at nominal_gain=8,24
* Compile model/pucsen.va with openvaf, load it with pre_osdi and instantiate
* N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model
.model pucsen_model pucsen
+ c_load=7.21955e-14
+ curve24=0.00554402
+ curve8=0.00175874
+ f_psr_roll=1e+09
+ fp_psr24=686471
+ fp_psr8=645296
+ gain24=23.9838
+ gain8=7.99439
+ i_bias=9.9994e-06
+ i_quiescent=0.000292708
+ i_sense=4.1103e-05
+ offset24=0.000511256
+ offset8=0.00293318
+ out_high=2.6212
+ out_low=0.0570969
+ psr0_24=0.000263829
+ psr0_8=0.000780719
+ psr1_24=2.24711e-10
+ psr1_8=5.07047e-10
+ psr2_24=-6.94661e-19
+ psr2_8=-3.30514e-17
+ psr3_24=-3.48399e-25
+ psr3_8=-8.21767e-25
+ r_clamp=17.3379
+ r_load=10576.6
+ r_pin=5000
+ r_sense=17.3379
+ t1_buffer_0=4.48347e-09
+ t1_buffer_10=4.42779e-09
+ t1_buffer_50=4.38216e-09
+ t1_buffer_90=4.37844e-09
+ t1_vi24_0=9.57708e-09
+ t1_vi24_10=8.67794e-09
+ t1_vi24_50=7.04619e-09
+ t1_vi24_90=6.39442e-09
+ t1_vi8_0=8.59817e-09
+ t1_vi8_10=7.88885e-09
+ t1_vi8_50=6.60339e-09
+ t1_vi8_90=6.07899e-09
+ t2_buffer_0=2.26784e-09
+ t2_buffer_10=2.24457e-09
+ t2_buffer_50=2.22811e-09
+ t2_buffer_90=2.22257e-09
+ t2_vi24_0=2.93807e-09
+ t2_vi24_10=2.4412e-09
+ t2_vi24_50=1.43533e-09
+ t2_vi24_90=9.62171e-10
+ t2_vi8_0=3.29306e-09
+ t2_vi8_10=2.96274e-09
+ t2_vi8_50=2.34503e-09
+ t2_vi8_90=2.08758e-09
+ tz_buffer_0=2.95617e-11
+ tz_buffer_10=3.56917e-11
+ tz_buffer_50=3.97304e-11
+ tz_buffer_90=4.48842e-11
+ tz_vi24_0=-1.41213e-09
+ tz_vi24_10=-1.52585e-09
+ tz_vi24_50=-1.70856e-09
+ tz_vi24_90=-1.75162e-09
+ tz_vi8_0=-1.25205e-09
+ tz_vi8_10=-1.28589e-09
+ tz_vi8_50=-1.31959e-09
+ tz_vi8_90=-1.31519e-09
+ v_pin=0.75909
+ vin_nominal=3
