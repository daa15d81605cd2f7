.subckt seq_header vdd vss vdd_seq seq_sleep
* switch, thick oxide
* 20 pA/um off at ff, 1.32 V, 85 C against 4.3 nA/um for a minimum-length thin-oxide pmos, and at ss,
* 1.08 V, -20 C still 2.2 uA/um with 50 mV across; 40 um leaks under 1 nA and carries the sequencer's
* mean current of tens of uA at a few mV, and the 600 uA it saturates at brings the supply up through
* the crowbar current of a sequencer rising from vss
XMh vdd_seq seq_sleep vdd vdd sg13_hv_pmos w=40u l=0.4u ng=8
* decoupling
* The clock edges draw their charge from this capacitor, since the switch alone would let the supply
* dip; it is off with the sequencer, so its gate leakage costs nothing in hold.
XMc vss vdd_seq vss vss sg13_lv_nmos w=10u l=10u m=2
.ends seq_header
