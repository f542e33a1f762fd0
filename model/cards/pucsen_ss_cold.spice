* pucsen model card, corner ss_cold
* Written by make model-cards (benches/model_card.py) from the model bench's fits, so rerun
* the target rather than editing the card. Run: signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/model_cards --at nominal_gain=8,24
* Compile model/pucsen.va with openvaf, load it with pre_osdi and instantiate
* N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model
.model pucsen_model pucsen
+ c_load=7.80467e-14
+ curve24=0.00163642
+ curve8=0.000512606
+ fp_psr24=1.43113e+06
+ fp_psr8=1.62165e+06
+ gain24=23.9902
+ gain8=7.99642
+ i_bias=9.92755e-06
+ i_quiescent=0.000292973
+ i_sense=4.07677e-05
+ offset24=0.000370499
+ offset8=0.00214347
+ out_high=2.99274
+ out_low=0.0275461
+ psr0_24=0.000299259
+ psr0_8=0.000872588
+ psr1_24=1.61626e-10
+ psr1_8=2.42667e-10
+ psr2_24=1.88689e-18
+ psr2_8=-1.59052e-17
+ psr3_24=-9.52264e-26
+ psr3_8=-1.92106e-25
+ r_clamp=13.0907
+ r_load=10411.5
+ r_pin=5000
+ r_sense=13.0907
+ t1_buffer_0=2.65476e-09
+ t1_buffer_10=2.64378e-09
+ t1_buffer_50=2.62371e-09
+ t1_buffer_90=2.62246e-09
+ t1_vi24_0=5.71729e-09
+ t1_vi24_10=5.30245e-09
+ t1_vi24_50=4.53279e-09
+ t1_vi24_90=4.2117e-09
+ t1_vi8_0=5.01541e-09
+ t1_vi8_10=4.68982e-09
+ t1_vi8_50=4.0953e-09
+ t1_vi8_90=3.86511e-09
+ t2_buffer_0=3.94201e-15
+ t2_buffer_10=2.84678e-22
+ t2_buffer_50=2.45648e-22
+ t2_buffer_90=2.36865e-22
+ t2_vi24_0=3.15117e-22
+ t2_vi24_10=2.98191e-22
+ t2_vi24_50=1.32371e-19
+ t2_vi24_90=2.5515e-22
+ t2_vi8_0=2.81153e-22
+ t2_vi8_10=2.68443e-22
+ t2_vi8_50=2.45648e-22
+ t2_vi8_90=2.36865e-22
+ tz_buffer_0=-4.57399e-10
+ tz_buffer_10=-4.5056e-10
+ tz_buffer_50=-4.50128e-10
+ tz_buffer_90=-4.45436e-10
+ tz_vi24_0=-9.81647e-10
+ tz_vi24_10=-9.65944e-10
+ tz_vi24_50=-9.35186e-10
+ tz_vi24_90=-9.21565e-10
+ tz_vi8_0=-1.2527e-09
+ tz_vi8_10=-1.20559e-09
+ tz_vi8_50=-1.10533e-09
+ tz_vi8_90=-1.04222e-09
+ v_pin=0.67946
+ vin_nominal=3
