* Delay code pins

* delay code pins, set by the tester procedure
vdelay0 delay0_source 0 dc 0
vdelay1 delay1_source 0 dc 0
vdelay2 delay2_source 0 dc 0
vdelay3 delay3_source 0 dc 0
vdelay4 delay4_source 0 dc 0
vdelay5 delay5_source 0 dc 0
rdelay0 delay0_source DELAY0 50
rdelay1 delay1_source DELAY1 50
rdelay2 delay2_source DELAY2 50
rdelay3 delay3_source DELAY3 50
rdelay4 delay4_source DELAY4 50
rdelay5 delay5_source DELAY5 50
