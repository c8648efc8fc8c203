frame: whole circuit, two frames
.param range=0 frac=1
.param fs={range > 0.5 ? 33n : 3n}
.option num_threads=1 klu
.csparam vddc={vdd}
.csparam rangec={range}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/mx_channel.spice
.include $ROOT/spice/mx_group.spice
.include $ROOT/spice/mx_colload.spice
.include $ROOT/spice/mx_column.spice
.include $ROOT/spice/mx_top.spice

* supplies
vdd  vdd 0 {vdd}
vpos vpos_s 0 0.9
rpos vpos_s vpos 100

* electrodes at 0, 1/3, 2/3 and full scale
ce0 e0 0 10p
ce1 e1 0 10p
ce2 e2 0 10p
ce3 e3 0 10p
ie0 e0 0 0
ie1 e1 0 {fs/3}
ie2 e2 0 {2*fs/3}
ie3 e3 0 {fs}

* digital inputs, 25.6 MHz clock
vclk clk_s 0 pulse(0 {vdd} 19.53125n 1n 1n 18.53125n 39.0625n)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_s rstn 1k
vrng rng_s 0 {range*vdd}
rrng rng_s range 1k
vhld hld_s 0 0
rhld hld_s hold 1k

xtop vdd 0 vpos e0 e1 e2 e3 clk rstn range hold out0 out1 out2 out3 valid frame mx_top

* output loads
cl0 out0 0 1p
cl1 out1 0 1p
cl2 out2 0 1p
cl3 out3 0 1p
clv valid 0 50f
clf frame 0 50f

.save v(out0) v(out1) v(out2) v(out3) v(valid) v(frame) i(vdd)
.tran 10n 51.2u 24u 20n

.control
set wr_vecnames
set wr_singlescale
run
let vhalf = 0.5 * vddc
* the record starts inside frame 0, so its first two FRAME edges bound frame 1
meas tran tf1 when v(frame)=vhalf rise=1
meas tran tf2 when v(frame)=vhalf rise=2
if tf2 > tf1
  meas tran iavg avg i(vdd) from=tf1 to=tf2
  let idd = -1e6 * iavg
  echo "idd_ua = $&idd"
else
  echo "error: no full frame between FRAME edges; idd_ua not measured"
end
* range column for the post script
let range_pin = 0 * v(frame) + rangec
wrdata frame.txt v(out0) v(out1) v(out2) v(out3) v(valid) v(frame) range_pin
.endc
.end
