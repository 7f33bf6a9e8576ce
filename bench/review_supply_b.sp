beafil review_supply_b: vddd, clk and en first, vdd 1 ms later
.include $ROOT/spice/beafil.spice
.include $ROOT/spice/beafil_ladder.spice
.model beafil_seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/beafil_seq.vvp"]

* SUPPLIES
vdd vdd 0 PWL(0 0 1m 0 1.01m {vdd})
vddd vddd 0 PWL(0 0 5u {vddd})
vcm vcm 0 PWL(0 0 5u {vcm})
vss vss 0 0

* CLOCK AND ENABLE
vclk clks 0 PULSE(0 {vddd} 1u 2n 2n 998n 2u)
rclk clks clk 100
ven ens 0 PWL(0 0 10u 0 10.002u {vddd})
ren ens en 100
rsrc vin vcm 1k
cadc vout 0 5p

xdut vin vout vcm clk en ready vdd vddd vss beafil

.control
set num_threads=1
tran 20n 1.62m 0 20n
* vdd passes 90% of its final value at 1.009 ms
meas tran t_ready when v(ready)=0.6 rise=1
let ready_clocks = (t_ready - 1.009m)/2e-6
meas tran ready_early max v(ready) from=10u to=1.01m
print ready_clocks ready_early
.endc
.end
