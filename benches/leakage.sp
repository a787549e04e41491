* Sisbam power-down leakage by cell
.include spice/sisbam.spice
.include spice/sisbam_res1.spice
.include spice/sisbam_res2.spice

* The top level is built again from its cells, each on its own vdd (and the
* resonators on their own refp and refn), so each cell's current is read
* where it flows while every pin sees its real neighbours. The resonators
* are measured whole, so a change inside one (such as a new sampler) needs
* no change here. A copy of the whole macro on one supply, as in the
* powerdown bench, checks the sum.

* chip supply and references
Vvdd vdd 0 {vdd}
Vrefp refp 0 {vrefp}
Vrefn refn 0 {vrefn}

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

* cell supplies
Vdd_pdinv vdd_pdinv 0 {vdd}
Vdd_sequencer vdd_sequencer 0 {vdd}
Vdd_wake vdd_wake 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vdd_phases vdd_phases 0 {vdd}
Vdd_res1 vdd_res1 0 {vdd}
Vdd_res2 vdd_res2 0 {vdd}
Vdd_comparator vdd_comparator 0 {vdd}
Vdd_loads vdd_loads 0 {vdd}
Vrefp_res1 refp_res1 0 {vrefp}
Vrefn_res1 refn_res1 0 {vrefn}
Vrefp_res2 refp_res2 0 {vrefp}
Vrefn_res2 refn_res2 0 {vrefn}

* top level, cell by cell
Xpdb pdb pd vdd_pdinv 0 sg13g2_inv_1
XMheader rail_sequencer pd vdd_sequencer vdd_sequencer sg13_lv_pmos w=40u l=0.3u ng=8
XMrailclamp rail_sequencer pd 0 0 sg13_lv_nmos w=1u l=0.13u
XCrail rail_sequencer 0 cap_cmim w=52u l=52u
Xrailsense raillow rail_sequencer vdd_wake 0 sg13g2_inv_1
Xpdseq pdseq pd raillow vdd_wake 0 sg13g2_or2_1
Xsequencer clk pdseq clkn run rstseq ready rail_sequencer 0 sisbam_sequencer
XMclampclkn clkn pdseq 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMclamprun run pdseq 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMclampready ready pdseq 0 0 sg13_lv_nmos w=0.5u l=0.13u
Xrstin rstin rstseq run vdd_wake 0 sg13g2_nand2b_1
Xbias ibias pbias nbias pd pdb vdd_bias 0 sisbam_bias
Xphases clkn run rstin phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb strobe vdd_phases 0 sisbam_phases
Xres1 inp inn o1p o1n refp_res1 refn_res1 bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pbias nbias pdb vdd_res1 0 sisbam_res1
Xres2 o1p o1n o2p o2n refp_res2 refn_res2 bit bitb phi1 phi1b phi1a phi2 phi2b phi2a
+ sad sadb sbd sbdb sac sacb sbc sbcb rst rstb pbias nbias pdb vdd_res2 0 sisbam_res2
Xcomparator o2p o2n strobe bit bitb bs vdd_comparator 0 sisbam_comparator
XMclampbit bit pd 0 0 sg13_lv_nmos w=1u l=0.13u
Cw_o1p o1p 0 15f
Cw_o1n o1n 0 15f
Cw_o2p o2p 0 10f
Cw_o2n o2n 0 10f
Cw_bit bit 0 20f
Cw_bitb bitb 0 20f
Cw_pbias pbias 0 20f
Cw_nbias nbias 0 20f

* output loads, as in the powerdown bench
Xbs_load bs_next bs vdd_loads 0 sg13g2_inv_1
Xready_load ready_next ready vdd_loads 0 sg13g2_inv_1

* Copy each child of the resonators alone, with every pin held at the level
* of its net inside the resonator, so that its own current can be taken
* from the resonator's.
Vdd_opamp1 vdd_opamp1 0 {vdd}
Vrefp_opamp1 refp_opamp1 0 {vrefp}
Vrefn_opamp1 refn_opamp1 0 {vrefn}
Ehold_o1_sumn hold_o1_sumn 0 xres1.sumn 0 1
Ehold_o1_sump hold_o1_sump 0 xres1.sump 0 1
Ehold_o1_outp hold_o1_outp 0 o1p 0 1
Ehold_o1_outn hold_o1_outn 0 o1n 0 1
Xopamp1 hold_o1_sumn hold_o1_sump hold_o1_outp hold_o1_outn cmfb_o1 cmfb_o1 refp_opamp1 refn_opamp1
+ pbias nbias phi1 phi1b phi2 phi2b rst pdb vdd_opamp1 0 sisbam_opamp

Vdd_opamp2 vdd_opamp2 0 {vdd}
Vrefp_opamp2 refp_opamp2 0 {vrefp}
Vrefn_opamp2 refn_opamp2 0 {vrefn}
Ehold_o2_sumn hold_o2_sumn 0 xres2.sumn 0 1
Ehold_o2_sump hold_o2_sump 0 xres2.sump 0 1
Ehold_o2_outp hold_o2_outp 0 o2p 0 1
Ehold_o2_outn hold_o2_outn 0 o2n 0 1
Xopamp2 hold_o2_sumn hold_o2_sump hold_o2_outp hold_o2_outn cmfb_o2 cmfb_o2 refp_opamp2 refn_opamp2
+ pbias nbias phi1 phi1b phi2 phi2b rst pdb vdd_opamp2 0 sisbam_opamp

Vdd_dac1 vdd_dac1 0 {vdd}
Vrefp_dac1 refp_dac1 0 {vrefp}
Vrefn_dac1 refn_dac1 0 {vrefn}
Ehold_d1_platep hold_d1_platep 0 xres1.xnetwork.platep 0 1
Ehold_d1_platen hold_d1_platen 0 xres1.xnetwork.platen 0 1
Xdac1 hold_d1_platep hold_d1_platen refp_dac1 refn_dac1 bit bitb phi2 phi2b vdd_dac1 0 sisbam_dac

Vdd_dac2 vdd_dac2 0 {vdd}
Vrefp_dac2 refp_dac2 0 {vrefp}
Vrefn_dac2 refn_dac2 0 {vrefn}
Ehold_d2_platep hold_d2_platep 0 xres2.xnetwork.dacp 0 1
Ehold_d2_platen hold_d2_platen 0 xres2.xnetwork.dacn 0 1
Xdac2 hold_d2_platep hold_d2_platen refp_dac2 refn_dac2 bit bitb phi2 phi2b vdd_dac2 0 sisbam_dac

* whole macro on one supply, as in the powerdown bench
Vvdd_whole vdd_whole 0 {vdd}
Vrefp_whole refp_whole_src 0 {vrefp}
Vrefn_whole refn_whole_src 0 {vrefn}
Rrefp_whole refp_whole_src refp_whole 20
Rrefn_whole refn_whole_src refn_whole 20
Crefp_whole refp_whole 0 20p
Crefn_whole refn_whole 0 20p
Ibias_whole bias_supply ibias_whole 0
Rinp_whole carrier_p inp_whole 1k
Rinn_whole carrier_n inn_whole 1k
Xwhole inp_whole inn_whole refp_whole refn_whole ibias_whole clk pd bs_whole ready_whole vdd_whole 0 sisbam
Xbs_load_whole bs_next_whole bs_whole vdd_whole 0 sg13g2_inv_1
Xready_load_whole ready_next_whole ready_whole vdd_whole 0 sg13g2_inv_1

* Options as in the powerdown bench, whose figure the sum must match.
.option method=gear reltol=1e-3 rshunt=1e12 abstol=1e-10 chgtol=1e-13
.control
set num_threads=1
save i(vdd_pdinv) i(vdd_sequencer) i(vdd_wake) i(vdd_bias) i(vdd_phases) i(vdd_res1) i(vdd_res2)
+ i(vdd_comparator) i(vdd_loads) i(vrefp_res1) i(vrefn_res1) i(vrefp_res2) i(vrefn_res2)
+ i(vdd_opamp1) i(vrefp_opamp1) i(vrefn_opamp1) i(vdd_opamp2) i(vrefp_opamp2) i(vrefn_opamp2)
+ i(vdd_dac1) i(vrefp_dac1) i(vrefn_dac1) i(vdd_dac2) i(vrefp_dac2) i(vrefn_dac2)
+ i(vvdd_whole) i(vrefp_whole) i(vrefn_whole) v(ready) v(rst) v(phi1) v(phi2) v(run) v(clkn) v(rstin) v(rail_sequencer)
tran 0.1n 750n 0 0.5n

* average each supply over 8 periods after 4 periods of settling
meas tran pdinv_avg avg i(vdd_pdinv) from=250n to=750n
meas tran sequencer_avg avg i(vdd_sequencer) from=250n to=750n
meas tran wake_avg avg i(vdd_wake) from=250n to=750n
meas tran bias_avg avg i(vdd_bias) from=250n to=750n
meas tran phases_avg avg i(vdd_phases) from=250n to=750n
meas tran res1_vdd_avg avg i(vdd_res1) from=250n to=750n
meas tran res1_refp_avg avg i(vrefp_res1) from=250n to=750n
meas tran res1_refn_avg avg i(vrefn_res1) from=250n to=750n
meas tran res2_vdd_avg avg i(vdd_res2) from=250n to=750n
meas tran res2_refp_avg avg i(vrefp_res2) from=250n to=750n
meas tran res2_refn_avg avg i(vrefn_res2) from=250n to=750n
meas tran comparator_avg avg i(vdd_comparator) from=250n to=750n
meas tran loads_avg avg i(vdd_loads) from=250n to=750n
meas tran opamp1_vdd_avg avg i(vdd_opamp1) from=250n to=750n
meas tran opamp1_refp_avg avg i(vrefp_opamp1) from=250n to=750n
meas tran opamp1_refn_avg avg i(vrefn_opamp1) from=250n to=750n
meas tran opamp2_vdd_avg avg i(vdd_opamp2) from=250n to=750n
meas tran opamp2_refp_avg avg i(vrefp_opamp2) from=250n to=750n
meas tran opamp2_refn_avg avg i(vrefn_opamp2) from=250n to=750n
meas tran dac1_vdd_avg avg i(vdd_dac1) from=250n to=750n
meas tran dac1_refp_avg avg i(vrefp_dac1) from=250n to=750n
meas tran dac1_refn_avg avg i(vrefn_dac1) from=250n to=750n
meas tran dac2_vdd_avg avg i(vdd_dac2) from=250n to=750n
meas tran dac2_refp_avg avg i(vrefp_dac2) from=250n to=750n
meas tran dac2_refn_avg avg i(vrefn_dac2) from=250n to=750n
meas tran whole_vdd_avg avg i(vvdd_whole) from=250n to=750n
meas tran whole_refp_avg avg i(vrefp_whole) from=250n to=750n
meas tran whole_refn_avg avg i(vrefn_whole) from=250n to=750n
meas tran ready_max max v(ready) from=250n to=750n
meas tran rst_min min v(rst) from=250n to=750n
meas tran phi1_max max v(phi1) from=250n to=750n
meas tran phi2_max max v(phi2) from=250n to=750n
meas tran run_max max v(run) from=250n to=750n
meas tran clkn_max max v(clkn) from=250n to=750n
meas tran rstin_min min v(rstin) from=250n to=750n
meas tran rail_max max v(rail_sequencer) from=250n to=750n

* Source currents are negative when the source delivers, so each is
* negated. Each cell's figure adds its vdd, refp and refn currents.
let pdinv_na = -1e9 * pdinv_avg
let sequencer_na = -1e9 * sequencer_avg
let wake_na = -1e9 * wake_avg
let bias_na = -1e9 * bias_avg
let phases_na = -1e9 * phases_avg
let comparator_na = -1e9 * comparator_avg
let loads_na = -1e9 * loads_avg
let res1_na = -1e9 * (res1_vdd_avg + res1_refp_avg + res1_refn_avg)
let res2_na = -1e9 * (res2_vdd_avg + res2_refp_avg + res2_refn_avg)
let opamp1_na = -1e9 * (opamp1_vdd_avg + opamp1_refp_avg + opamp1_refn_avg)
let opamp2_na = -1e9 * (opamp2_vdd_avg + opamp2_refp_avg + opamp2_refn_avg)
let dac1_na = -1e9 * (dac1_vdd_avg + dac1_refp_avg + dac1_refn_avg)
let dac2_na = -1e9 * (dac2_vdd_avg + dac2_refp_avg + dac2_refn_avg)
let res1_own_na = res1_na - opamp1_na - dac1_na
let res2_own_na = res2_na - opamp2_na - dac2_na
let refp_na = -1e9 * (res1_refp_avg + res2_refp_avg)
let refn_na = -1e9 * (res1_refn_avg + res2_refn_avg)

* Sum as the powerdown bench does, each supply's average taken apart
let cells_vdd = pdinv_avg + sequencer_avg + wake_avg + bias_avg + phases_avg + res1_vdd_avg + res2_vdd_avg + comparator_avg + loads_avg
let cells_refp = res1_refp_avg + res2_refp_avg
let cells_refn = res1_refn_avg + res2_refn_avg
let sum_ua = (abs(cells_vdd) + abs(cells_refp) + abs(cells_refn)) * 1e6
let whole_ua = (abs(whole_vdd_avg) + abs(whole_refp_avg) + abs(whole_refn_avg)) * 1e6
let agreement_pct = 100 * (sum_ua - whole_ua) / whole_ua

echo "pdinv_na = $&pdinv_na"
echo "sequencer_na = $&sequencer_na"
echo "wake_na = $&wake_na"
echo "bias_na = $&bias_na"
echo "phases_na = $&phases_na"
echo "opamp1_na = $&opamp1_na"
echo "opamp2_na = $&opamp2_na"
echo "dac1_na = $&dac1_na"
echo "dac2_na = $&dac2_na"
echo "res1_whole_na = $&res1_na"
echo "res2_whole_na = $&res2_na"
echo "res1_own_na = $&res1_own_na"
echo "res2_own_na = $&res2_own_na"
echo "comparator_na = $&comparator_na"
echo "loads_na = $&loads_na"
echo "refp_na = $&refp_na"
echo "refn_na = $&refn_na"
echo "sum_ua = $&sum_ua"
echo "whole_ua = $&whole_ua"
echo "agreement_pct = $&agreement_pct"
echo "ready_high_v = $&ready_max"
echo "rst_low_v = $&rst_min"
echo "phi1_high_v = $&phi1_max"
echo "phi2_high_v = $&phi2_max"
echo "run_high_v = $&run_max"
echo "clkn_high_v = $&clkn_max"
echo "rstin_low_v = $&rstin_min"
echo "rail_high_v = $&rail_max"
rusage time
.endc
.end
