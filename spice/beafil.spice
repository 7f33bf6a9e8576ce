* beafil top level
* The sequencer runs as RTL through d_cosim; the deck defines beafil_seq_vlog,
* the image that make seq builds.
.subckt beafil vin vout vcm clk en ready vdd vddd vss

* POWER GOOD
Xpg vddd force rstn vdd vss beafil_pwrgood

* SEQUENCER
* one threshold at vddd/2: a window passes x on each edge, which the RTL
* would count as a second clock edge
.model beafil_seq_adc adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model beafil_seq_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=2n t_fall=2n)
Aseq_in [clk en rstn] [clk_d en_d rstn_d] beafil_seq_adc
Aseq [clk_d en_d rstn_d] [bias_en_d run_d pre_n_d ready_d] beafil_seq_vlog
Aseq_out [bias_en_d run_d pre_n_d ready_d] [bias_en run pre_n ready] beafil_seq_dac

* LEVEL SHIFTERS
* force holds bias off, the phases off and precharge on while vdd or vddd is low
Xlclk clk force clkh clkhb vddd vdd vss beafil_ls
Xlrun run force runh runhb vddd vdd vss beafil_ls
Xlpre pre_n force pre_nh preh vddd vdd vss beafil_ls
Xlbias bias_en force ben benb vddd vdd vss beafil_ls
* wire estimates: each used output runs about 150 um of Metal2 (0.13 fF/um)
* to the block it drives; an output that drives nothing has its stub
Cw_clkh clkh vss 20f
Cw_clkhb clkhb vss 5f
Cw_runh runh vss 20f
Cw_runhb runhb vss 5f
Cw_pre_nh pre_nh vss 20f
Cw_preh preh vss 20f
Cw_ben ben vss 20f
Cw_benb benb vss 20f

* CLOCKS
Xck clkh runh p1 p1b p2 p2b vdd vss beafil_clkgen
Xps p1 p1b p2 p2b p1e p1eb p1o p1ob p2e p2eb p2o p2ob vdd vss beafil_phsel

* BIAS
Xb ben benb ib2 ib4 ibo ibck vdd vss beafil_bias
* the clock output feeds the two-island FDNR's clock generator, which the
* product does not use yet: its stub
Cw_ibck ibck vss 5f

* FILTER
Xl vin vout vcm ib2 ib4 ibo p1 p1b p2 p2b p1e p1eb p1o p1ob p2e p2eb p2o p2ob
+ preh pre_nh vdd vss beafil_ladder
.ends beafil
