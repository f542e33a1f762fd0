* pucsen model card, corner ss_cold
* Written by make model-cards (benches/model_card.py) from the model bench's fits, so rerun
* the target rather than editing the card. Run: signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/model_cards --at nominal_gain=8,24
* Compile model/pucsen.va with openvaf, load it with pre_osdi and instantiate
* N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model
.model pucsen_model pucsen
+ c_load=6.91308e-14
+ curve24=0.00164561
+ curve8=0.000512257
+ f_psr_roll=1e+09
+ fp_psr24=1.83585e+06
+ fp_psr8=1.84882e+06
+ gain24=23.9904
+ gain8=7.9965
+ i_bias=9.92755e-06
+ i_quiescent=0.000292926
+ i_sense=4.07655e-05
+ offset24=0.000358007
+ offset8=0.00212929
+ out_high=2.99274
+ out_low=0.0275463
+ psr0_24=0.000291671
+ psr0_8=0.000861653
+ psr1_24=1.24419e-10
+ psr1_8=2.42683e-10
+ psr2_24=-2.56918e-18
+ psr2_8=-1.44824e-17
+ psr3_24=-8.0501e-26
+ psr3_8=-1.88932e-25
+ r_clamp=13.0907
+ r_load=10417.1
+ r_pin=5000
+ r_sense=13.0907
+ t1_buffer_0=2.69419e-09
+ t1_buffer_10=2.67262e-09
+ t1_buffer_50=2.65494e-09
+ t1_buffer_90=2.65361e-09
+ t1_vi24_0=5.49969e-09
+ t1_vi24_10=5.1068e-09
+ t1_vi24_50=4.37875e-09
+ t1_vi24_90=4.07595e-09
+ t1_vi8_0=5.20785e-09
+ t1_vi8_10=4.85876e-09
+ t1_vi8_50=4.22147e-09
+ t1_vi8_90=3.97702e-09
+ t2_buffer_0=4.15171e-10
+ t2_buffer_10=3.68898e-10
+ t2_buffer_50=3.66405e-10
+ t2_buffer_90=3.65801e-10
+ t2_vi24_0=3.00583e-22
+ t2_vi24_10=2.84569e-22
+ t2_vi24_50=2.55514e-22
+ t2_vi24_90=2.44111e-22
+ t2_vi8_0=1.23713e-09
+ t2_vi8_10=1.11699e-09
+ t2_vi8_50=8.47178e-10
+ t2_vi8_90=8.08743e-10
+ tz_buffer_0=-4.15327e-10
+ tz_buffer_10=-4.19565e-10
+ tz_buffer_50=-4.17393e-10
+ tz_buffer_90=-4.13621e-10
+ tz_vi24_0=-1.28876e-09
+ tz_vi24_10=-1.25754e-09
+ tz_vi24_50=-1.19432e-09
+ tz_vi24_90=-1.16501e-09
+ tz_vi8_0=-1.16247e-09
+ tz_vi8_10=-1.1429e-09
+ tz_vi8_50=-1.09262e-09
+ tz_vi8_90=-1.04407e-09
+ v_pin=0.67946
+ vin_nominal=3
