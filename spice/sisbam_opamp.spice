* Sisbam op-amp

.subckt sisbam_opamp inp inn outp outn cmfb cmgate refp refn pbias nbias phi1 phi1b phi2 phi2b rst pdb vdd vss
* The cell is drawn (layout/sisbam_opamp.py), and its wiring comes from
* the extraction, so it carries no wire estimates.
* nbias is not used, because the first stage biases its own loads and the
* CMFB takes its level from the replica branch. cmfb (the sense node) and
* cmgate (the output sources' gates) are joined by every parent, so that a
* testbench can break the common-mode loop between them.

* Tail and input pair
XMtail tail pbias vdd vdd sg13_lv_pmos w=84u l=0.5u ng=14    ; 14 fingers of the bias diode, 151 uA at typical, 131 uA at slow_cold
XMinp firstp inp tail tail sg13_lv_pmos w=45u l=0.5u ng=6    ; gm/ID 11.7 at typical, VSG low enough for the 0.3 V input CM, own well
XMinn firstn inn tail tail sg13_lv_pmos w=45u l=0.5u ng=6

* First-stage loads and their common-mode sense
XMloadp firstp firstcm vss vss sg13_lv_nmos w=7.5u l=1u ng=1  ; gm/ID 7.7 at typical, long for output resistance
XMloadn firstn firstcm vss vss sg13_lv_nmos w=7.5u l=1u ng=1
XMaveragep firstp vdd firstcm vss sg13_lv_nmos w=0.15u l=10u  ; about 0.5 MOhm triode, sets the first-stage CM
XMaveragen firstn vdd firstcm vss sg13_lv_nmos w=0.15u l=10u
XCaveragep firstp firstcm cap_cmim w=6.3u l=6.3u                ; 60 fF, damps the first-stage CM loop past its 25 ns RC
XCaveragen firstn firstcm cap_cmim w=6.3u l=6.3u

* Miller compensation
XRzp firstp zerop vss rppd w=1u l=3u                          ; 841 Ohm at typical, 914 Ohm at slow_cold, above 1/gm2
XRzn firstn zeron vss rppd w=1u l=3u
XCcp zerop outp cap_cmim w=23.1u l=23.1u                      ; 0.80 pF at typical, 75 uA / 0.8 pF = 94 V/us on each side
XCcn zeron outn cap_cmim w=23.1u l=23.1u

* Output stage
XMdrivep outp firstp sinkp vss sg13_lv_nmos w=51u l=0.5u ng=30 ; mirrored from the loads, 571 uA at typical, 366 uA at slow_cold
XMdriven outn firstn sinkn vss sg13_lv_nmos w=51u l=0.5u ng=30
XMpdp sinkp pdb vss vss sg13_lv_nmos w=60u l=0.13u ng=30      ; power-down foot, one finger per driver finger
XMpdn sinkn pdb vss vss sg13_lv_nmos w=60u l=0.13u ng=30
XMsourcep outp cmgate vdd vdd sg13_lv_pmos w=202.5u l=0.5u ng=30 ; gm/ID 9.5 at typical, VDsat below 0.2 V
XMsourcen outn cmgate vdd vdd sg13_lv_pmos w=202.5u l=0.5u ng=30

* Replica of one output branch at 1/30
* Each replica device is one finger of its output device, because the
* narrow-width effect alone moved VCMO by 20 mV with unequal fingers.
XMreplica cmref firstcm replicasink vss sg13_lv_nmos w=1.7u l=0.5u  ; 19 uA at typical, gives the source gate for VCMO
XMpdreplica replicasink pdb vss vss sg13_lv_nmos w=2u l=0.13u
XMdiode cmref cmref vdd vdd sg13_lv_pmos w=6.75u l=0.5u

* Switched-capacitor CMFB
XCsensep outp cmfb cap_cmim w=10u l=10u                       ; 0.15 pF, light load on the output
XCsensen outn cmfb cap_cmim w=10u l=10u
XCchargep topp bottomp cap_cmim w=10u l=10u                   ; equal to the sense caps, removes about half the CM error a cycle
XCchargen topn bottomn cap_cmim w=10u l=10u

* Charge capacitors onto the references in phi1
XMrefp topp phi1b refp vdd sg13_lv_pmos w=8u l=0.3u           ; as the gates' PMOS, so its charge offsets XMrefn's in common mode
XMrefn topn phi1 refn vss sg13_lv_nmos w=4u l=0.3u
XMlowpn bottomp phi1 cmref vss sg13_lv_nmos w=4u l=0.3u       ; 3.8 kOhm at slow_cold over 0.45 to 0.65 V
XMlowpp bottomp phi1b cmref vdd sg13_lv_pmos w=8u l=0.3u
XMlownn bottomn phi1 cmref vss sg13_lv_nmos w=4u l=0.3u
XMlownp bottomn phi1b cmref vdd sg13_lv_pmos w=8u l=0.3u

* Charge capacitors across the sense capacitors in phi2
* Every transmission gate here passes 0.45 to 0.65 V, where a gate of
* minimum length has no overdrive at ss and -40 C (160 to 275 kOhm at
* 0.5/0.13 and 1/0.13 um). At L = 0.3 um the threshold is lower, and
* 4 and 8 um read 3.8 kOhm at worst, with less channel charge than the
* 2.9 kOhm of 4 and 12 um at L = 0.5 um.
XMoutpn topp phi2 outp vss sg13_lv_nmos w=4u l=0.3u
XMoutpp topp phi2b outp vdd sg13_lv_pmos w=8u l=0.3u
XMoutnn topn phi2 outn vss sg13_lv_nmos w=4u l=0.3u
XMoutnp topn phi2b outn vdd sg13_lv_pmos w=8u l=0.3u
XMcmpn bottomp phi2 cmfb vss sg13_lv_nmos w=4u l=0.3u
XMcmpp bottomp phi2b cmfb vdd sg13_lv_pmos w=8u l=0.3u
XMcmnn bottomn phi2 cmfb vss sg13_lv_nmos w=4u l=0.3u
XMcmnp bottomn phi2b cmfb vdd sg13_lv_pmos w=8u l=0.3u

* Half-size dummies on the CMFB node
* Each turns on as its gate turns off and takes back the half of the channel
* charge that the gate leaves on the CMFB node. Without them that charge
* moved the output common mode by 30 mV in phi1 at fast_hot.
XMdummypn cmfb phi2b cmfb vss sg13_lv_nmos w=2u l=0.3u
XMdummypp cmfb phi2 cmfb vdd sg13_lv_pmos w=4u l=0.3u
XMdummynn cmfb phi2b cmfb vss sg13_lv_nmos w=2u l=0.3u
XMdummynp cmfb phi2 cmfb vdd sg13_lv_pmos w=4u l=0.3u

* Tie the CMFB node to the replica in reset while no phase runs
* Without phases the CMFB node touches only capacitors and gates, so after
* power-down it would sit wherever leakage takes it. In reset the tie also
* conducts in the non-overlap gaps, while the CMFB settles, and never after
* reset, where those gaps left an offset of about 15 mV. A tie held through
* the whole reset outvoted the CMFB and left the output common mode at the
* replica's level, 65 mV low at slow_cold and 180 mV high at fast_hot.
XMidlerst cmfb rst idlerst vss sg13_lv_nmos w=2u l=0.5u       ; weak, so each 1 ns gap barely moves the CMFB node
XMidlep idlerst phi1b idle vss sg13_lv_nmos w=2u l=0.5u
XMidlen idle phi2b cmref vss sg13_lv_nmos w=2u l=0.5u

* Park the CMFB node in power-down
XMparkcmfb cmfb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.3u
.ends sisbam_opamp
