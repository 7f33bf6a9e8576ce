beafil review_supply_a: vdd ramps with vddd held at 0
.include $ROOT/spice/beafil.spice
.include $ROOT/spice/beafil_ladder.spice
.model beafil_seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/beafil_seq.vvp"]

* SUPPLIES
vdd vdd 0 PWL(0 0 10u {vdd})
vddd vddd 0 0
vcm vcm 0 PWL(0 0 10u {vcm})
vss vss 0 0

* CLOCK, ENABLE AND INPUT ARE DEAD WITH VDDD
rclk clk 0 100
ren en 0 100
rsrc vin vcm 1k
cadc vout 0 5p

xdut vin vout vcm clk en ready vdd vddd vss beafil

.control
set num_threads=1
tran 10n 60u 0 10n
meas tran idd_vdd avg i(vdd) from=40u to=60u
let idd_off_ua = -idd_vdd*1e6
meas tran pre_v find v(xdut.preh) at=60u
meas tran run_v find v(xdut.runh) at=60u
meas tran bias_v find v(xdut.ben) at=60u
print idd_off_ua pre_v run_v bias_v
.endc
.end
