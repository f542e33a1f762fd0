* pucsen model card, corner tt
* Written by make model-cards (benches/model_card.py) from the model bench's fits, so rerun
* the target rather than editing the card. Run: signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/model_cards --at nominal_gain=8,24
* Compile model/pucsen.va with openvaf, load it with pre_osdi and instantiate
* N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model
.model pucsen_model pucsen
+ c_load=7.68973e-14
+ curve24=0.00407279
+ curve8=0.00139569
+ fp_psr24=1.0407e+08
+ fp_psr8=732962
+ gain24=23.986
+ gain8=7.9948
+ i_bias=1.0028e-05
+ i_quiescent=0.000298341
+ i_sense=4.12844e-05
+ offset24=-0.00045214
+ offset8=-0.000519115
+ out_high=2.89268
+ out_low=0.034208
+ psr0_24=0.000341938
+ psr0_8=0.000789304
+ psr1_24=6.54034e-11
+ psr1_8=4.42274e-10
+ psr2_24=-1.02402e-18
+ psr2_8=-2.88758e-17
+ psr3_24=5.9932e-29
+ psr3_8=-4.52787e-25
+ r_clamp=10.8145
+ r_load=9576.33
+ r_pin=5000
+ r_sense=10.8145
+ t1_buffer_0=3.13454e-09
+ t1_buffer_10=3.11055e-09
+ t1_buffer_50=3.08355e-09
+ t1_buffer_90=3.0777e-09
+ t1_vi24_0=6.35362e-09
+ t1_vi24_10=5.81282e-09
+ t1_vi24_50=4.83652e-09
+ t1_vi24_90=4.45032e-09
+ t1_vi8_0=5.92329e-09
+ t1_vi8_10=5.45117e-09
+ t1_vi8_50=4.64417e-09
+ t1_vi8_90=4.33099e-09
+ t2_buffer_0=1.53709e-09
+ t2_buffer_10=1.52211e-09
+ t2_buffer_50=1.51296e-09
+ t2_buffer_90=1.50671e-09
+ t2_vi24_0=3.2697e-22
+ t2_vi24_10=8.4912e-20
+ t2_vi24_50=2.63084e-22
+ t2_vi24_90=2.47596e-22
+ t2_vi8_0=2.18522e-09
+ t2_vi8_10=2.01545e-09
+ t2_vi8_50=1.74902e-09
+ t2_vi8_90=1.6561e-09
+ tz_buffer_0=-6.18238e-11
+ tz_buffer_10=-6.0973e-11
+ tz_buffer_50=-6.18464e-11
+ tz_buffer_90=-5.9212e-11
+ tz_vi24_0=-1.48954e-09
+ tz_vi24_10=-1.44575e-09
+ tz_vi24_50=-1.37864e-09
+ tz_vi24_90=-1.33988e-09
+ tz_vi8_0=-1.05174e-09
+ tz_vi8_10=-1.04002e-09
+ tz_vi8_50=-9.77602e-10
+ tz_vi8_90=-9.30933e-10
+ v_pin=0.880039
+ vin_nominal=3.3
