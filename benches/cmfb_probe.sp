* Sisbam op-amp common mode on capacitive feedback

* supply, references and bias
Vvdd vdd 0 {vdd}
Vrefp refp_src 0 {vrefp}
Vrefn refn_src 0 {vrefn}
Rrefp refp_src refp 20
Rrefn refn_src refn 20
Crefp refp 0 20p
Crefn refn 0 20p
Vbias_supply bias_supply 0 {vdd}
Ibias bias_supply ibias {ibias}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Xbias ibias pbias nbias pd pdb vdd 0 sisbam_bias

* phases from the phase generator, with its own edges and loads
* With ideal 200 ps pulses the probe read the common mode 13 mV closer to
* its target at typical than with these phases and than the carrier run.
Vclkn clkn 0 pulse({vdd} 0 10n 0.2n 0.2n 31.05n 62.5n)
Vrun run 0 pwl(0 0 135.4n 0 135.6n {vdd})
Vrstin rstin 0 pwl(0 {vdd} 635.4n {vdd} 635.6n 0)
Xphases clkn run rstin phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb strobe vdd 0 sisbam_phases
Cphi1 phi1 0 0.5p
Cphi1b phi1b 0 0.5p
Cphi2 phi2 0 0.5p
Cphi2b phi2b 0 0.5p
Crst rst 0 0.3p

* op-amp with 1 pF in and 4 pF of feedback a side, as in the first resonator
* The summing nodes sit on VREFN in reset and float after it.
.subckt cmfb_probe_stage drivep driven outp outn refp refn pbias nbias phi1 phi1b phi2 phi2b rst pdb vdd vss
Xopamp sumn sump outp outn cmfb cmfb refp refn pbias nbias phi1 phi1b phi2 phi2b rst pdb vdd vss sisbam_opamp
XCsp drivep sump cap_cmim w=25.8u l=25.8u
XCsn driven sumn cap_cmim w=25.8u l=25.8u
XCfp sump outp cap_cmim w=51.6u l=51.6u
XCfn sumn outn cap_cmim w=51.6u l=51.6u
XMresetp sump rst refn vss sg13_lv_nmos w=1u l=0.5u
XMresetn sumn rst refn vss sg13_lv_nmos w=1u l=0.5u

* about the second resonator's sampling capacitor and the wires
XCloadp outp vss cap_cmim w=12.86u l=12.86u
XCloadn outn vss cap_cmim w=12.86u l=12.86u
.ends cmfb_probe_stage

* one stage with no signal, one with a 4 MHz drive of 1.08 V a side, which
* swings each output by 0.27 V
Vquiet quiet 0 {(vrefp + vrefn) / 2}
Xquiet quiet quiet quietp quietn refp refn pbias nbias phi1 phi1b phi2 phi2b rst pdb vdd 0 cmfb_probe_stage
Vdrivep drivep 0 sin({(vrefp + vrefn) / 2} 1.08 4meg 640n)
Vdriven driven 0 sin({(vrefp + vrefn) / 2} -1.08 4meg 640n)
Xswing drivep driven swingp swingn refp refn pbias nbias phi1 phi1b phi2 phi2b rst pdb vdd 0 cmfb_probe_stage

* copies of the CMFB transmission gates, fully on, for their resistance
* The post script checks that they keep the op-amp's sizes. The sweep is a
* slow ramp in the transient, because a DC sweep needs an operating point
* of the phase generator, which failed at slow_cold_bcs.
Vsweep sweep 0 pwl(0 0.45 3.7u 0.65)
Ecopy copy_ref 0 sweep 0 1
Vcopy copy copy_ref dc 1m
XMcopyn sweep vdd copy 0 sg13_lv_nmos w=4u l=0.3u
XMcopyp sweep 0 copy vdd sg13_lv_pmos w=8u l=0.3u

.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save i(vcopy) v(phi1) v(phi2) v(rst) v(quietp) v(quietn) v(swingp) v(swingn) v(xquiet.cmfb) v(xswing.cmfb)
tran 0.1n 3.7u 0 0.5n
wrdata cmfb_probe.txt v(phi1) v(phi2) v(rst) v(quietp) v(quietn) v(swingp) v(swingn) v(xquiet.cmfb) v(xswing.cmfb)

* switch resistance over the CMFB node's range
let switch_ohm = 1m / abs(i(vcopy))
wrdata cmfb_switch.txt switch_ohm
rusage time
.endc
.end
