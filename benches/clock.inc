* Levsum bench clock: 10 MHz, 0.2 ns edges, from 50 ohm on VDDD; P1 follows CLK high
VCLK_S clk_src 0 PULSE(0 {vddd} 10n 0.2n 0.2n 49.8n 100n)
RCLK clk_src CLK 50
