* Sisbam power-down current, clock running
.include spice/sisbam.spice
.include spice/sisbam_res1.spice
.include spice/sisbam_res2.spice

* chip supply and references
Vvdd vdd 0 {vdd}
Vrefp refp_src 0 {vrefp}
Vrefn refn_src 0 {vrefn}
Rrefp refp_src refp 20
Rrefn refn_src refn 20
Crefp refp 0 20p
Crefn refn 0 20p

* bias generator off in power-down
Vbias_supply bias_supply 0 {vdd}
Ibias bias_supply ibias 0

* clock running, pd held high
Vclk clk 0 pulse(0 {vdd} 18.65n 200p 200p 31.05n 62.5n)
Vpd pd 0 {vdd}

* carrier present at the pins
Vinp carrier_p 0 sin({(vrefp + vrefn) / 2} {(vrefp - vrefn) / 4} 4meg 0 0 20.5)
Vinn carrier_n 0 sin({(vrefp + vrefn) / 2} {-(vrefp - vrefn) / 4} 4meg 0 0 20.5)
Rinp carrier_p inp 1k
Rinn carrier_n inn 1k

Xdut inp inn refp refn ibias clk pd bs ready vdd 0 sisbam
Xbs_load bs_next bs vdd 0 sg13g2_inv_1
Xready_load ready_next ready vdd 0 sg13g2_inv_1

* average over 8 periods after 4 periods of settling
* Add 1 TOhm from every node to ground so that the power-down operating
* point converges at slow_cold, where switches that are off leave
* capacitor-only nodes with no conductance. It adds about 1 nA in all.
* abstol and chgtol are raised to 100 pA and 0.1 fC because the default
* floors stopped the fast_hot carrier run with a timestep too small.
.option method=gear reltol=1e-3 rshunt=1e12 abstol=1e-10 chgtol=1e-13
.control
set num_threads=1
save i(vvdd) i(vrefp) i(vrefn) v(ready)
tran 0.1n 750n 0 0.5n
meas tran ivdd_avg avg i(vvdd) from=250n to=750n
meas tran irefp_avg avg i(vrefp) from=250n to=750n
meas tran irefn_avg avg i(vrefn) from=250n to=750n
meas tran ready_max max v(ready) from=250n to=750n
let ipd = (abs(ivdd_avg) + abs(irefp_avg) + abs(irefn_avg)) * 1e6
echo "ipd_ua = $&ipd"
echo "ready_high_v = $&ready_max"
rusage time
.endc
.end
