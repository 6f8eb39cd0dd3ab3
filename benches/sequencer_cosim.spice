* Sequencer in d_cosim with standard-cell output drivers

.subckt sequencer CLK RST_N SYNC TEST DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5 QMODE QCODE0 QCODE1 QCODE2
+ QCODE3 QCODE4 QCODE5 DEC AZ_TRACK PK_TRACK TH_SEL CMP_STROBE PROBE_EN HIT BOT_GROUND Q_ON Q_RESET
+ Q_BIT0 Q_BIT1 Q_BIT2 Q_BIT3 Q_BIT4 Q_BIT5 DVDD DVSS

* sample the logic inputs at half the logic supply
aseq_in [CLK RST_N SYNC TEST DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 DELAY5 QMODE QCODE0 QCODE1 QCODE2 QCODE3 QCODE4
+ QCODE5 DEC]
+ [clk_d rst_n_d sync_d test_d delay0_d delay1_d delay2_d delay3_d delay4_d delay5_d qmode_d qcode0_d qcode1_d
+ qcode2_d qcode3_d qcode4_d qcode5_d dec_d] seq_in
.model seq_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2})

* run the RTL
* Post the outputs 3 ns after their clock edge, not the default 1 ns. With 1 ns, the six bit lines of QTH mode
* switching at cycle 2 made ngspice cut back a step that Icarus had already passed, and the run stopped with
* a time reversal in the Icarus shim.
aseq [clk_d rst_n_d sync_d test_d delay0_d delay1_d delay2_d delay3_d delay4_d delay5_d qmode_d qcode0_d qcode1_d
+ qcode2_d qcode3_d qcode4_d qcode5_d dec_d]
+ [az_n pk_n th_d stb_d probe_d hit_d bot_n qon_d qrst_n qbit0_d qbit1_d qbit2_d qbit3_d qbit4_d qbit5_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay=3n

* restore the outputs that reset high, which leave the wrapper inverted
aseq_az az_n az_d seq_not
aseq_pk pk_n pk_d seq_not
aseq_bot bot_n bot_d seq_not
aseq_qrst qrst_n qrst_d seq_not
.model seq_not d_inverter(rise_delay=1p fall_delay=1p)

* drive the outputs through kit buffers
aseq_out [az_d pk_d th_d stb_d probe_d hit_d bot_d qon_d qrst_d qbit0_d qbit1_d qbit2_d qbit3_d qbit4_d qbit5_d]
+ [az_a pk_a th_a stb_a probe_a hit_a bot_a qon_a qrst_a qbit0_a qbit1_a qbit2_a qbit3_a qbit4_a qbit5_a] seq_out
.model seq_out dac_bridge(out_low=0 out_high={dvdd} out_undef=0 t_rise=100p t_fall=100p)
xbuf_az AZ_TRACK az_a DVDD DVSS sg13g2_buf_1
xbuf_pk PK_TRACK pk_a DVDD DVSS sg13g2_buf_1
xbuf_th TH_SEL th_a DVDD DVSS sg13g2_buf_1
xbuf_stb CMP_STROBE stb_a DVDD DVSS sg13g2_buf_1
xbuf_probe PROBE_EN probe_a DVDD DVSS sg13g2_buf_1
xbuf_hit HIT hit_a DVDD DVSS sg13g2_buf_1
xbuf_bot BOT_GROUND bot_a DVDD DVSS sg13g2_buf_1
xbuf_qon Q_ON qon_a DVDD DVSS sg13g2_buf_1
xbuf_qrst Q_RESET qrst_a DVDD DVSS sg13g2_buf_1
xbuf_qbit0 Q_BIT0 qbit0_a DVDD DVSS sg13g2_buf_1
xbuf_qbit1 Q_BIT1 qbit1_a DVDD DVSS sg13g2_buf_1
xbuf_qbit2 Q_BIT2 qbit2_a DVDD DVSS sg13g2_buf_1
xbuf_qbit3 Q_BIT3 qbit3_a DVDD DVSS sg13g2_buf_1
xbuf_qbit4 Q_BIT4 qbit4_a DVDD DVSS sg13g2_buf_1
xbuf_qbit5 Q_BIT5 qbit5_a DVDD DVSS sg13g2_buf_1
.ends
