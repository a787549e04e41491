* Sisbam DAC plate edges on both resonators' loads

* supply and references
Vvdd vdd 0 {vdd}
Vrefp refp_src 0 {vrefp}
Vrefn refn_src 0 {vrefn}
Rrefp refp_src refp 20
Rrefn refn_src refn 20
Crefp refp 0 20p
Crefn refn 0 20p
Vpdb pdb 0 {vdd}
Vrst rst 0 0
Vrstb rstb 0 {vdd}

* clock phases, 200 ps edges
Vphi1 phi1 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 29.8n 62.5n)
Vphi1b phi1b 0 pulse({vdd} 0 0.5n 0.2n 0.2n 29.8n 62.5n)
Vphi1a phi1a 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 29.3n 62.5n)
Vphi2 phi2 0 pulse(0 {vdd} 31.75n 0.2n 0.2n 29.8n 62.5n)
Vphi2b phi2b 0 pulse({vdd} 0 31.75n 0.2n 0.2n 29.8n 62.5n)
Vphi2a phi2a 0 pulse(0 {vdd} 31.75n 0.2n 0.2n 29.3n 62.5n)

* bit alternating each cycle, changing after phi1
Vbit bit 0 pulse({vdd} 0 31n 0.2n 0.2n 62.3n 125n)
Vbitb bitb 0 pulse(0 {vdd} 31n 0.2n 0.2n 62.3n 125n)

* carrier held at its highest level, 0.8 V, through 1 kOhm a side
Vinp carrier_p 0 {(vrefp + vrefn) / 2 + 0.2}
Vinn carrier_n 0 {(vrefp + vrefn) / 2 + 0.2}
Rinp carrier_p inp 1k
Rinn carrier_n inn 1k

* storage switches open, outputs held at mid-reference
Vopen open 0 0
Vopenb openb 0 {vdd}
Vout out 0 {(vrefp + vrefn) / 2}

* first resonator's DAC in its network, summing nodes on VREFN
Xnetwork1 inp inn out out sum1p sum1n refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ open openb open openb open openb open openb rst rstb pdb vdd 0 sisbam_res1_network
Vsum1p sum1p 0 {vrefn}
Vsum1n sum1n 0 {vrefn}

* second resonator's DAC in its network, inputs at mid-reference
Xnetwork2 out out out out sum2p sum2n refp refn bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ open openb open openb open openb open openb rst rstb pdb vdd 0 sisbam_res2_network
Vsum2p sum2p 0 {vrefn}
Vsum2n sum2n 0 {vrefn}

* time from phi2 at VDD/2 to 90 % of each plate's step, both bits
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(phi2) v(xnetwork1.platep) v(xnetwork1.platen) v(xnetwork2.dacp) v(xnetwork2.dacn)
tran 0.1n 260n 0 20p
meas tran supply find v(vdd) at=1n
let half = supply / 2

meas tran phi2_on_3 when v(phi2)=$&half rise=3
meas tran phi2_off_3 when v(phi2)=$&half fall=3
let phi2_end_3 = phi2_off_3 - 2e-9
meas tran phi2_on_4 when v(phi2)=$&half rise=4
meas tran phi2_off_4 when v(phi2)=$&half fall=4
let phi2_end_4 = phi2_off_4 - 2e-9

meas tran start_plate1p_3 find v(xnetwork1.platep) at=$&phi2_on_3
meas tran final_plate1p_3 find v(xnetwork1.platep) at=$&phi2_end_3
let target_plate1p_3 = start_plate1p_3 + 0.9 * (final_plate1p_3 - start_plate1p_3)
meas tran reach_plate1p_3 when v(xnetwork1.platep)=$&target_plate1p_3 td=$&phi2_on_3
let edge_plate1p_3 = (reach_plate1p_3 - phi2_on_3) * 1e9
meas tran start_plate1n_3 find v(xnetwork1.platen) at=$&phi2_on_3
meas tran final_plate1n_3 find v(xnetwork1.platen) at=$&phi2_end_3
let target_plate1n_3 = start_plate1n_3 + 0.9 * (final_plate1n_3 - start_plate1n_3)
meas tran reach_plate1n_3 when v(xnetwork1.platen)=$&target_plate1n_3 td=$&phi2_on_3
let edge_plate1n_3 = (reach_plate1n_3 - phi2_on_3) * 1e9
meas tran start_dac2p_3 find v(xnetwork2.dacp) at=$&phi2_on_3
meas tran final_dac2p_3 find v(xnetwork2.dacp) at=$&phi2_end_3
let target_dac2p_3 = start_dac2p_3 + 0.9 * (final_dac2p_3 - start_dac2p_3)
meas tran reach_dac2p_3 when v(xnetwork2.dacp)=$&target_dac2p_3 td=$&phi2_on_3
let edge_dac2p_3 = (reach_dac2p_3 - phi2_on_3) * 1e9
meas tran start_dac2n_3 find v(xnetwork2.dacn) at=$&phi2_on_3
meas tran final_dac2n_3 find v(xnetwork2.dacn) at=$&phi2_end_3
let target_dac2n_3 = start_dac2n_3 + 0.9 * (final_dac2n_3 - start_dac2n_3)
meas tran reach_dac2n_3 when v(xnetwork2.dacn)=$&target_dac2n_3 td=$&phi2_on_3
let edge_dac2n_3 = (reach_dac2n_3 - phi2_on_3) * 1e9

meas tran start_plate1p_4 find v(xnetwork1.platep) at=$&phi2_on_4
meas tran final_plate1p_4 find v(xnetwork1.platep) at=$&phi2_end_4
let target_plate1p_4 = start_plate1p_4 + 0.9 * (final_plate1p_4 - start_plate1p_4)
meas tran reach_plate1p_4 when v(xnetwork1.platep)=$&target_plate1p_4 td=$&phi2_on_4
let edge_plate1p_4 = (reach_plate1p_4 - phi2_on_4) * 1e9
meas tran start_plate1n_4 find v(xnetwork1.platen) at=$&phi2_on_4
meas tran final_plate1n_4 find v(xnetwork1.platen) at=$&phi2_end_4
let target_plate1n_4 = start_plate1n_4 + 0.9 * (final_plate1n_4 - start_plate1n_4)
meas tran reach_plate1n_4 when v(xnetwork1.platen)=$&target_plate1n_4 td=$&phi2_on_4
let edge_plate1n_4 = (reach_plate1n_4 - phi2_on_4) * 1e9
meas tran start_dac2p_4 find v(xnetwork2.dacp) at=$&phi2_on_4
meas tran final_dac2p_4 find v(xnetwork2.dacp) at=$&phi2_end_4
let target_dac2p_4 = start_dac2p_4 + 0.9 * (final_dac2p_4 - start_dac2p_4)
meas tran reach_dac2p_4 when v(xnetwork2.dacp)=$&target_dac2p_4 td=$&phi2_on_4
let edge_dac2p_4 = (reach_dac2p_4 - phi2_on_4) * 1e9
meas tran start_dac2n_4 find v(xnetwork2.dacn) at=$&phi2_on_4
meas tran final_dac2n_4 find v(xnetwork2.dacn) at=$&phi2_end_4
let target_dac2n_4 = start_dac2n_4 + 0.9 * (final_dac2n_4 - start_dac2n_4)
meas tran reach_dac2n_4 when v(xnetwork2.dacn)=$&target_dac2n_4 td=$&phi2_on_4
let edge_dac2n_4 = (reach_dac2n_4 - phi2_on_4) * 1e9

compose edges values $&edge_plate1p_3 $&edge_plate1n_3 $&edge_dac2p_3 $&edge_dac2n_3 $&edge_plate1p_4 $&edge_plate1n_4 $&edge_dac2p_4 $&edge_dac2n_4
let settling = vecmax(edges)
let fastest = vecmin(edges)
print edges
echo "plate_settling_ns = $&settling"
echo "plate_edge_min_ns = $&fastest"
rusage time
.endc
.end
