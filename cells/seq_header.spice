.subckt seq_header vdd vss vdd_seq seq_sleep
* A thick-oxide switch leaks 20 pA/um off at ff, 1.32 V, 85 C, where a minimum-length thin-oxide pmos
* leaks 4.3 nA/um, and still passes 2.2 uA/um with 50 mV across at ss, 1.08 V, -20 C.
XMh vdd_seq seq_sleep vdd vdd sg13_hv_pmos w=40u l=0.4u ng=8  ; under 1 nA off; saturates near 600 uA, above the crowbar current of a sequencer rising from vss
.ends seq_header
