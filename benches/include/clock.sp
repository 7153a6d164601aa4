* 40 MHz calibration clock through 50 ohm with 100 ps edges

Vclk clk_src 0 pulse(0 {vdd_det} 2n 100p 100p 12.4n 25n)
Rclk clk_src CLK 50
