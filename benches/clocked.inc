* CLOCK AND POWER-DOWN PINS
VCLK clks 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
RCLK clks clk 1k
RPD pds pd 1k
