* clk 64 MHz, first rising edge at 5 ns
.param tclk=15.625n
vclk clk_s 0 pulse(0 {vdig} 5n 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_s clk 50
* reset until 3 ns
vrst rst_s 0 pwl(0 0 3n 0 3.2n {vdig})
rrst rst_s rst_n 50
* fccnt = 2
vfc2 fccnt2_s 0 0
rfc2 fccnt2_s fccnt2 50
vfc1 fccnt1_s 0 {vdig}
rfc1 fccnt1_s fccnt1 50
vfc0 fccnt0_s 0 0
rfc0 fccnt0_s fccnt0 50
* pwr from the deck's setting
vpw1 pwr1_s 0 {setting >= 2 ? vdig : 0}
rpw1 pwr1_s pwr1 50
vpw0 pwr0_s 0 {setting == 1 || setting == 3 ? vdig : 0}
rpw0 pwr0_s pwr0 50
