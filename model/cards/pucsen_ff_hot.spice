* pucsen model card, corner ff_hot
* Written by make model-cards (benches/model_card.py) from the model bench's fits, so rerun
* the target rather than editing the card. Run: signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/model_cards --at nominal_gain=8,24
* Compile model/pucsen.va with openvaf, load it with pre_osdi and instantiate
* N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model
.model pucsen_model pucsen
+ c_load=7.67083e-14
+ curve24=0.0109833
+ curve8=0.0035554
+ fp_psr24=1.27982e+08
+ fp_psr8=181963
+ gain24=23.9707
+ gain8=7.98917
+ i_bias=1.01071e-05
+ i_quiescent=0.000301849
+ i_sense=4.17459e-05
+ offset24=-0.0013093
+ offset8=-0.00316478
+ out_high=3.15251
+ out_low=0.0469163
+ psr0_24=0.000379515
+ psr0_8=0.000623789
+ psr1_24=7.05799e-11
+ psr1_8=1.81243e-09
+ psr2_24=-1.10217e-18
+ psr2_8=-1.04735e-16
+ psr3_24=3.58419e-28
+ psr3_8=-2.03296e-24
+ r_clamp=10.048
+ r_load=8783.54
+ r_pin=5000
+ r_sense=10.048
+ t1_buffer_0=3.46022e-09
+ t1_buffer_10=3.41299e-09
+ t1_buffer_50=3.37054e-09
+ t1_buffer_90=3.36273e-09
+ t1_vi24_0=8.6386e-09
+ t1_vi24_10=7.67132e-09
+ t1_vi24_50=6.08208e-09
+ t1_vi24_90=5.4908e-09
+ t1_vi8_0=7.369e-09
+ t1_vi8_10=6.63297e-09
+ t1_vi8_50=5.43944e-09
+ t1_vi8_90=4.99086e-09
+ t2_buffer_0=2.1326e-09
+ t2_buffer_10=2.11315e-09
+ t2_buffer_50=2.099e-09
+ t2_buffer_90=2.09288e-09
+ t2_vi24_0=3.09364e-09
+ t2_vi24_10=2.64207e-09
+ t2_vi24_50=1.94941e-09
+ t2_vi24_90=1.71108e-09
+ t2_vi8_0=3.35032e-09
+ t2_vi8_10=3.04123e-09
+ t2_vi8_50=2.55876e-09
+ t2_vi8_90=2.37585e-09
+ tz_buffer_0=-2.28719e-11
+ tz_buffer_10=-1.9701e-11
+ tz_buffer_50=-1.85996e-11
+ tz_buffer_90=-1.38257e-11
+ tz_vi24_0=-1.29116e-09
+ tz_vi24_10=-1.38114e-09
+ tz_vi24_50=-1.48692e-09
+ tz_vi24_90=-1.49087e-09
+ tz_vi8_0=-1.14651e-09
+ tz_vi8_10=-1.16479e-09
+ tz_vi8_50=-1.13605e-09
+ tz_vi8_90=-1.09965e-09
+ v_pin=1.10481
+ vin_nominal=3.6
