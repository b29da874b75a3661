* Logic sources of the whole-circuit decks: 50 ohm and 200 ps edges at VDIG levels.
* CLK 64 MHz with rising edges at 5 ns + k tclk; RST_N low until 3 ns; FCCNT = 2.
.param tclk=15.625n
vclk clk_s 0 pulse(0 {vdig} 5n 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 3n 0 3.2n {vdig})
rrst rst_s rst_n 50
vfc2 fccnt2_s 0 0
rfc2 fccnt2_s fccnt2 50
vfc1 fccnt1_s 0 {vdig}
rfc1 fccnt1_s fccnt1 50
vfc0 fccnt0_s 0 0
rfc0 fccnt0_s fccnt0 50
