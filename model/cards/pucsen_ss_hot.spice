* pucsen model card, corner ss_hot
* Written by make model-cards (benches/model_card.py) from the model bench's fits, so rerun
* the target rather than editing the card. Run: signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/model_cards --at nominal_gain=8,24
* Compile model/pucsen.va with openvaf, load it with pre_osdi and instantiate
* N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model
.model pucsen_model pucsen
+ c_load=7.99132e-14
+ curve24=0.00552251
+ curve8=0.00175594
+ fp_psr24=1.57406e+08
+ fp_psr8=472556
+ gain24=23.9836
+ gain8=7.99429
+ i_bias=9.9994e-06
+ i_quiescent=0.000292758
+ i_sense=4.11054e-05
+ offset24=0.00052947
+ offset8=0.00295317
+ out_high=2.6212
+ out_low=0.0570965
+ psr0_24=0.000331855
+ psr0_8=0.000774845
+ psr1_24=9.62659e-11
+ psr1_8=6.45572e-10
+ psr2_24=-1.44226e-18
+ psr2_8=-3.72982e-17
+ psr3_24=1.22202e-27
+ psr3_8=-9.9337e-25
+ r_clamp=17.3379
+ r_load=10572
+ r_pin=5000
+ r_sense=17.3379
+ t1_buffer_0=4.43533e-09
+ t1_buffer_10=4.37878e-09
+ t1_buffer_50=4.33006e-09
+ t1_buffer_90=4.32586e-09
+ t1_vi24_0=9.26656e-09
+ t1_vi24_10=8.49862e-09
+ t1_vi24_50=7.10995e-09
+ t1_vi24_90=6.53861e-09
+ t1_vi8_0=8.50806e-09
+ t1_vi8_10=7.7909e-09
+ t1_vi8_50=6.49588e-09
+ t1_vi8_90=5.96957e-09
+ t2_buffer_0=2.18559e-09
+ t2_buffer_10=2.16134e-09
+ t2_buffer_50=2.14342e-09
+ t2_buffer_90=2.13898e-09
+ t2_vi24_0=4.74089e-22
+ t2_vi24_10=4.40833e-22
+ t2_vi24_50=1.72014e-17
+ t2_vi24_90=3.58858e-22
+ t2_vi8_0=2.96884e-09
+ t2_vi8_10=2.63139e-09
+ t2_vi8_50=2.01715e-09
+ t2_vi8_90=1.74118e-09
+ tz_buffer_0=-2.29285e-11
+ tz_buffer_10=-1.81099e-11
+ tz_buffer_50=-1.70329e-11
+ tz_buffer_90=-1.14673e-11
+ tz_vi24_0=-1.7972e-09
+ tz_vi24_10=-1.73488e-09
+ tz_vi24_50=-1.59887e-09
+ tz_vi24_90=-1.53449e-09
+ tz_vi8_0=-1.2532e-09
+ tz_vi8_10=-1.29189e-09
+ tz_vi8_50=-1.32965e-09
+ tz_vi8_90=-1.32675e-09
+ v_pin=0.75909
+ vin_nominal=3
