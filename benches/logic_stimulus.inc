* logic inputs for logic_power: reset, enable, and the grants and reference comparator of a search
* that ends at code 100 with the 20 MHz bench clock, then 1.5 us of hold until stop_time. The dac
* ramp crosses first 307 ns after a release when the trial code is above 100, the reference ramp
* 367 ns after it; each answer falls 3 ns after the ramps are reset or cal falls.
.param stop_time=9.7u
Vrst_n rst_n_src 0 pwl(0 0 100n 0 101n {vdd})
Ven en_src 0 pwl(0 0 200n 0 201n {vdd})
Vrecal recal_src 0 0
Vgnt_ref gnt_ref_src 0 pwl(0 0 3642.5n 0 3643.5n {vdd} 3778.5n {vdd} 3779.5n 0 4342.5n 0 4343.5n {vdd}
+ 4478.5n {vdd} 4479.5n 0 6342.5n 0 6343.5n {vdd} 6478.5n {vdd} 6479.5n 0)
Vgnt_dac gnt_dac_src 0 pwl(0 0 2932.5n 0 2933.5n {vdd} 3078.5n {vdd} 3079.5n 0 4982.5n 0 4983.5n {vdd}
+ 5128.5n {vdd} 5129.5n 0 5632.5n 0 5633.5n {vdd} 5778.5n {vdd} 5779.5n 0 6982.5n 0 6983.5n {vdd}
+ 7128.5n {vdd} 7129.5n 0 7632.5n 0 7633.5n {vdd} 7878.5n {vdd} 7879.5n 0)
Vreq_ref req_ref_src 0 pwl(0 0 2992.5n 0 2993.5n {vdd} 3078.5n {vdd} 3079.5n 0 3642.5n 0 3643.5n {vdd}
+ 3778.5n {vdd} 3779.5n 0 4342.5n 0 4343.5n {vdd} 4478.5n {vdd} 4479.5n 0 5042.5n 0 5043.5n {vdd}
+ 5128.5n {vdd} 5129.5n 0 5692.5n 0 5693.5n {vdd} 5778.5n {vdd} 5779.5n 0 6342.5n 0 6343.5n {vdd}
+ 6478.5n {vdd} 6479.5n 0 7042.5n 0 7043.5n {vdd} 7128.5n {vdd} 7129.5n 0 7692.5n 0 7693.5n {vdd}
+ 7878.5n {vdd} 7879.5n 0)
