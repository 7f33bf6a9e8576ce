beafil sequencer in d_cosim with Icarus

* COSIMULATION MODEL
* Written by make (target seq) with the absolute path of the compiled RTL,
* because ngspice expands no environment variable in a .model line.
* Icarus waits for ever when that file is missing, so build it first.
.include ../build/seq/beafil_seq_cosim.inc

.param vddd=1.2
.csparam vddd={vddd}

* LOGIC BRIDGES
* The input threshold is a single level. A window between in_low and
* in_high makes the bridge pass x on every edge, and Verilog counts
* both 0->x and x->1 as a posedge, so clk would be counted twice.
.model seq_adc adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model seq_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=2n t_fall=2n)

* STIMULUS
Vclk clk_src 0 pulse(0 {vddd} 1u 2n 2n 998n 2u)
Rclk clk_src clk 100
Cwclk clk 0 20f  $ wire estimate
Vrst rst_src 0 pwl(0 0 6u 0 6.002u {vddd})
Rrst rst_src rst_n 100
Cwrst rst_n 0 20f  $ wire estimate
Ven en_src 0 pwl(0 0 20u 0 20.002u {vddd} 600u {vddd} 600.002u 0)
Ren en_src en 100
Cwen en 0 20f  $ wire estimate

* SEQUENCER
Aseq_in [clk en rst_n] [clk_d en_d rst_n_d] seq_adc
Aseq [clk_d en_d rst_n_d] [bias_en_d run_d pre_n_d ready_d] beafil_seq_vlog
Aseq_out [bias_en_d run_d pre_n_d ready_d] [bias_en run pre_n ready] seq_dac

.control
set num_threads=1
tran 10n 620u

* RISE TIMES
* Every result starts at -1, so a measure that finds no crossing is seen.
let t_bias_en = -1
let t_run = -1
let t_pre_n = -1
let t_ready = -1
let t_off = -1
let half = vddd / 2
meas tran t_bias_en when v(bias_en)=half rise=1
meas tran t_run when v(run)=half rise=1
meas tran t_pre_n when v(pre_n)=half rise=1
meas tran t_ready when v(ready)=half rise=1
meas tran t_off when v(ready)=half fall=1

* COUNTS IN CLK CYCLES
let missing = (t_bias_en lt 0) + (t_run lt 0) + (t_pre_n lt 0) + (t_ready lt 0) + (t_off lt 0)
let run_cycles = (t_run - t_bias_en) / 2u
let release_cycles = (t_pre_n - t_run) / 2u
let ready_cycles = (t_ready - t_pre_n) / 2u
let off_delay = t_off - 600u
print missing run_cycles release_cycles ready_cycles off_delay
.endc

.end
