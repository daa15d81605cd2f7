.subckt ramps vdd vss ramp_ref ramp_dac iref vref vcas rst_ramp ref_on samp az

* ramp capacitors, 2 pF slices
XCr0 ramp_ref vss cap_cmim w=36.5u l=36.5u  ; 10C of separate slices so each draws its own mismatch
XCr1 ramp_ref vss cap_cmim w=36.5u l=36.5u
XCr2 ramp_ref vss cap_cmim w=36.5u l=36.5u
XCr3 ramp_ref vss cap_cmim w=36.5u l=36.5u
XCr4 ramp_ref vss cap_cmim w=36.5u l=36.5u
XCr5 ramp_ref vss cap_cmim w=36.5u l=36.5u
XCr6 ramp_ref vss cap_cmim w=36.5u l=36.5u
XCr7 ramp_ref vss cap_cmim w=36.5u l=36.5u
XCr8 ramp_ref vss cap_cmim w=36.5u l=36.5u
XCr9 ramp_ref vss cap_cmim w=36.5u l=36.5u
XCd0 ramp_dac vss cap_cmim w=36.5u l=36.5u  ; C

* reset switches, 10:1
XMsr ramp_ref rst_b vdd vdd sg13_lv_pmos w=2u l=0.13u m=10  ; 20 uA at 15 mV, same drop as the dac side
XMsd ramp_dac rst_b vdd vdd sg13_lv_pmos w=2u l=0.13u  ; 2 uA
XMrn rst_b rst_ramp vss vss sg13_lv_nmos w=2u l=0.13u  ; one driver for both, so both release on one edge
XMrp rst_b rst_ramp vdd vdd sg13_lv_pmos w=4u l=0.13u

* reference cascode, ten times the array's cascode b
XMcr ramp_ref gate_r iref vss sg13_lv_nmos w=2u l=0.5u m=10  ; holds ramp_ref off the iref pin
* reference branch on while calibrating, after the boost
* During the boost vcas is still rising, and a cascode with its gate low would leave the bench's
* reference current no path, so the logic keeps the pin parked until the boost ends. ref_on comes
* from one flop: a decode of two lines here glitched the park switch open with the cascode off.
XMfn ref_off ref_on vss vss sg13_lv_nmos w=0.5u l=0.13u
XMfp ref_off ref_on vdd vdd sg13_lv_pmos w=1u l=0.13u
XMtn gate_r ref_on vcas vss sg13_lv_nmos w=0.5u l=0.13u
XMtp gate_r ref_off vcas vdd sg13_lv_pmos w=0.5u l=0.13u
XMpg gate_r ref_off vss vss sg13_lv_nmos w=0.5u l=0.13u

* comparator input dummies on ramp_ref
* Nine copies of the comparator's input network, switched with it, make the comparator load on
* ramp_ref ten times that on ramp_dac. The sense gates reset to vref keep them inverted over the ramp,
* as the real first-stage gate is.
XMdri dummy_plate samp_off vref vdd sg13_lv_pmos w=0.3u l=0.13u m=9
XMdrn dummy_plate samp_on vref vss sg13_lv_nmos w=0.3u l=0.13u m=9
XMdip dummy_plate samp_on ramp_ref vdd sg13_lv_pmos w=1u l=0.13u m=9
XMdin dummy_plate samp_off ramp_ref vss sg13_lv_nmos w=0.3u l=0.13u m=9
XCdc dummy_plate dummy_sense cap_cmim w=30u l=30u  ; nine 10u x 10u coupling capacitors
XMdg vss dummy_sense vss vss sg13_lv_nmos w=2u l=1u m=9  ; first-stage gate
XMdaz dummy_sense az vref vss sg13_lv_nmos w=0.3u l=0.13u m=9

* dummy switch drivers
XMsn samp_off samp vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsp samp_off samp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMtn2 samp_on samp_off vss vss sg13_lv_nmos w=0.3u l=0.13u
XMtp2 samp_on samp_off vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* iref park
XMpk iref ref_off vss vss sg13_lv_nmos w=4u l=0.13u  ; takes the bench's 20 uA at under 10 mV while off
.ends ramps
