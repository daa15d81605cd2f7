* bench sources around one scout_bias, shared by the whole-circuit decks; each deck sets
* vlogic, and supplies Vdd, Iref, vref_src, en_src, recal_src and out_src itself

* reference current's source impedance
Rref iref 0 20meg
Cref iref 0 0.5p

* vref through 10 kOhm with 1 pF
Rvref vref_src vref 10k
Cvref vref 0 1p

* clock and controls through 200 Ohm, 1 ns edges; the crossing runs move the clock period
.param clock_period=50n
Vclk clk_src 0 pulse(0 {vlogic} {clock_period/2} 1n 1n {clock_period/2-1n} {clock_period})
Rclk clk_src clk 200
Vrst rst_src 0 pwl(0 0 100n 0 101n {vlogic})
Rrst rst_src rst_n 200
Ren en_src en 200
Rrecal recal_src recal 200

* output into the receiver's mirror gate through 1 kOhm with 1 pF
Rout out_src out_mid 1k
Vsense out_mid iout 0
Cout iout 0 1p

* outputs loaded by a gate each
Cdone done 0 5f
Cfail fail 0 5f
Ccode code_0 0 5f
Ccode1 code_1 0 5f
Ccode2 code_2 0 5f
Ccode3 code_3 0 5f
Ccode4 code_4 0 5f
Ccode5 code_5 0 5f
Ccode6 code_6 0 5f
Ccode7 code_7 0 5f
