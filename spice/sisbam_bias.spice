* Sisbam bias
* Junction areas: the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits compute
* as, ad, ps and pd from w and ng when none is given (sg13g2_moslv_mod.lib),
* so no device here writes them. Wire loads are estimates until layout.

.subckt sisbam_bias ibias pbias nbias pd pdb vdd vss

* Input diode and PMOS reference
XMinput ibias ibias vss vss sg13_lv_nmos w=2u l=1u            ; 10 uA at gm/ID 10, long for matching
XMmirror pbias ibias vss vss sg13_lv_nmos w=2u l=1u           ; copies ibias into the PMOS diode
XMpdiode pbias pbias vdd vdd sg13_lv_pmos w=6u l=0.5u         ; one finger of each op-amp tail, same length
Cwirepbias pbias vss 30f                                      ; wire estimate, runs to both op-amps

* NMOS reference
XMncopy nbias pbias vdd vdd sg13_lv_pmos w=6u l=0.5u          ; 10 uA from the PMOS reference
XMndiode nbias nbias vss vss sg13_lv_nmos w=2u l=1u
Cwirenbias nbias vss 30f                                      ; wire estimate, runs to both op-amps

* Park every gate in power-down
XMparkp pbias pdb vdd vdd sg13_lv_pmos w=1u l=0.3u
XMparkn nbias pd vss vss sg13_lv_nmos w=1u l=0.13u
XMparkinput ibias pd vss vss sg13_lv_nmos w=1u l=0.13u
.ends sisbam_bias
