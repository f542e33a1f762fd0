* pucsen model card, corner ss_hot
* Written by make model-cards (benches/model_card.py) from the model bench's fits, so rerun
* the target rather than editing the card. Run: signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/model_cards --at nominal_gain=8,24
* Compile model/pucsen.va with openvaf, load it with pre_osdi and instantiate
* N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model
.model pucsen_model pucsen
+ c_load=5.51209e-14
+ curve24=0.00743212
+ curve8=0.00237321
+ f_psr_roll=1e+09
+ fp_psr24=498489
+ fp_psr8=529181
+ gain24=23.9785
+ gain8=7.99254
+ i_bias=9.9994e-06
+ i_quiescent=0.000357926
+ i_sense=5.1104e-05
+ offset24=0.00040241
+ offset8=0.00282246
+ out_high=2.57953
+ out_low=0.0528254
+ psr0_24=0.000257196
+ psr0_8=0.00076289
+ psr1_24=3.48168e-10
+ psr1_8=9.30441e-10
+ psr2_24=1.71499e-17
+ psr2_8=3.40208e-17
+ psr3_24=-2.16964e-25
+ psr3_8=-3.61468e-25
+ r_clamp=17.3385
+ r_load=10574.5
+ r_pin=5000
+ r_sense=17.3385
+ t1_buffer_0=2.08364e-09
+ t1_buffer_10=2.03912e-09
+ t1_buffer_50=1.94862e-09
+ t1_buffer_90=1.91797e-09
+ t1_vi24_0=6.71056e-09
+ t1_vi24_10=6.12806e-09
+ t1_vi24_50=5.02762e-09
+ t1_vi24_90=4.56162e-09
+ t1_vi8_0=6.63317e-09
+ t1_vi8_10=6.10191e-09
+ t1_vi8_50=5.09461e-09
+ t1_vi8_90=4.67133e-09
+ t2_buffer_0=2.60306e-22
+ t2_buffer_10=2.40257e-22
+ t2_buffer_50=2.03081e-22
+ t2_buffer_90=1.87728e-22
+ t2_vi24_0=3.13118e-09
+ t2_vi24_10=2.88023e-09
+ t2_vi24_50=2.39376e-09
+ t2_vi24_90=2.19656e-09
+ t2_vi8_0=3.39769e-09
+ t2_vi8_10=3.15966e-09
+ t2_vi8_50=2.68882e-09
+ t2_vi8_90=2.48644e-09
+ tz_buffer_0=-9.33709e-11
+ tz_buffer_10=-9.3862e-11
+ tz_buffer_50=-1.27668e-10
+ tz_buffer_90=-1.37512e-10
+ tz_vi24_0=-1.17071e-09
+ tz_vi24_10=-1.20453e-09
+ tz_vi24_50=-1.27214e-09
+ tz_vi24_90=-1.29608e-09
+ tz_vi8_0=-1.38638e-09
+ tz_vi8_10=-1.396e-09
+ tz_vi8_50=-1.41776e-09
+ tz_vi8_90=-1.41631e-09
+ v_pin=0.759089
+ vin_nominal=3
