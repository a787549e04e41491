Sisbam comparator testbench
.option method=gear reltol=1e-4

* Supplies
vdd vdd 0 {vdd}
vddcomparator vddcomparator 0 {vdd}

* Strobe from a 16 MHz clock through a kit inverter
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 31.05n 62.5n)
xstrobe strobe clk vdd 0 sg13g2_inv_2

* Second resonator output, 1 mV alternating in sign each cycle
* Each side is the op-amp output model (300 Ohm, 1 pF), and the sign changes
* in the middle of clk high, 15 ns before the strobe.
vcm cm 0 0.6
vsidep sourcep cm pulse(-0.5m 0.5m 20n 0.2n 0.2n 62.3n 125n)
vsiden sourcen cm pulse(0.5m -0.5m 20n 0.2n 0.2n 62.3n 125n)
rsourcep sourcep inp 300
rsourcen sourcen inn 300
cloadp inp 0 1p
cloadn inn 0 1p

* Comparator with its loads (two DACs and their wire on bit and bitb, the pin on bs)
xcomparator inp inn strobe bit bitb bs vddcomparator 0 sisbam_comparator
cbit bit 0 35f
cbitb bitb 0 35f
cbs bs 0 50f

.tran 0.05n 560n
.options tmax=0.05n

* Decision delay, strobe to bit, for each sign
.meas tran decide_up1 trig v(strobe) val={vdd/2} rise=1 td=160n targ v(bit) val={vdd/2} cross=1 td=160n
.meas tran decide_down1 trig v(strobe) val={vdd/2} rise=1 td=220n targ v(bit) val={vdd/2} cross=1 td=220n
.meas tran decide_up2 trig v(strobe) val={vdd/2} rise=1 td=285n targ v(bit) val={vdd/2} cross=1 td=285n
.meas tran decide_down2 trig v(strobe) val={vdd/2} rise=1 td=345n targ v(bit) val={vdd/2} cross=1 td=345n
.meas tran t_decide_ns param='1e9*max(max(decide_up1, decide_down1), max(decide_up2, decide_down2))'

* Held bit at the end of each phi1
.meas tran held_up1 find v(bit) at=228n
.meas tran held_down1 find v(bit) at=290.5n
.meas tran held_up2 find v(bit) at=353n
.meas tran held_down2 find v(bit) at=415.5n
.meas tran decide_errors param='(held_up1 < vdd/2) + (held_down1 > vdd/2) + (held_up2 < vdd/2) + (held_down2 > vdd/2)'

* Differential kick at the inputs while strobed
.meas tran kick_diff pp par('v(inp)-v(inn)') from=166n to=196n
.meas tran kick_mv param='1e3*kick_diff'

* Supply current over four cycles, and while precharged
.meas tran cmp_avg avg i(vddcomparator) from=166.25n to=416.25n
.meas tran cmp_ua param='-1e6*cmp_avg'
.meas tran precharge_avg avg i(vddcomparator) from=452n to=472n
.meas tran precharge_na param='-1e9*precharge_avg'

.control
set num_threads=1
.endc
.save v(strobe) v(bit) v(inp) v(inn) i(vddcomparator)
.end
