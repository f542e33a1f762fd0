* pucsen model card, corner ff_cold
* Written by make model-cards (benches/model_card.py) from the model bench's fits, so rerun
* the target rather than editing the card. Run: signoff sim signoff/pucsen.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/model_cards --at nominal_gain=8,24
* Compile model/pucsen.va with openvaf, load it with pre_osdi and instantiate
* N1 VIN SW PG RANGE IBIAS OUT GND pucsen_model
.model pucsen_model pucsen
+ c_load=6.66248e-14
+ curve24=0.0105589
+ curve8=0.00372715
+ f_psr_roll=1e+09
+ fp_psr24=964865
+ fp_psr8=806949
+ gain24=23.974
+ gain8=7.98996
+ i_bias=1.00841e-05
+ i_quiescent=0.000304904
+ i_sense=4.16095e-05
+ offset24=-0.00140311
+ offset8=-0.00362288
+ out_high=3.16338
+ out_low=0.0232157
+ psr0_24=0.000313747
+ psr0_8=0.000910554
+ psr1_24=1.82986e-10
+ psr1_8=4.77632e-10
+ psr2_24=-3.65806e-18
+ psr2_8=-2.72977e-17
+ psr3_24=-1.26001e-25
+ psr3_8=-3.60618e-25
+ r_clamp=7.29716
+ r_load=8681.22
+ r_pin=5000
+ r_sense=7.29716
+ t1_buffer_0=2.41056e-09
+ t1_buffer_10=2.39703e-09
+ t1_buffer_50=2.3748e-09
+ t1_buffer_90=2.36937e-09
+ t1_vi24_0=4.78795e-09
+ t1_vi24_10=4.36019e-09
+ t1_vi24_50=3.66656e-09
+ t1_vi24_90=3.40544e-09
+ t1_vi8_0=4.55812e-09
+ t1_vi8_10=4.20639e-09
+ t1_vi8_50=3.61487e-09
+ t1_vi8_90=3.38578e-09
+ t2_buffer_0=1.32282e-09
+ t2_buffer_10=1.3125e-09
+ t2_buffer_50=1.30381e-09
+ t2_buffer_90=1.29689e-09
+ t2_vi24_0=1.69474e-09
+ t2_vi24_10=1.57044e-09
+ t2_vi24_50=1.46704e-09
+ t2_vi24_90=1.42751e-09
+ t2_vi8_0=2.21656e-09
+ t2_vi8_10=2.1108e-09
+ t2_vi8_50=1.94594e-09
+ t2_vi8_90=1.88363e-09
+ tz_buffer_0=5.81881e-12
+ tz_buffer_10=6.51875e-12
+ tz_buffer_50=2.10058e-12
+ tz_buffer_90=3.81832e-12
+ tz_vi24_0=-1.15089e-09
+ tz_vi24_10=-1.14416e-09
+ tz_vi24_50=-1.07229e-09
+ tz_vi24_90=-1.02631e-09
+ tz_vi8_0=-8.37361e-10
+ tz_vi8_10=-8.16692e-10
+ tz_vi8_50=-7.63456e-10
+ tz_vi8_90=-7.33308e-10
+ v_pin=1.03096
+ vin_nominal=3.6
