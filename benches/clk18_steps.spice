* CLOCK-EDGE BREAKPOINTS
* A step of up to 20 ns that ended on a clk18 edge flipped a flop of the controller with no clock
* (lift bench, ff_hot, 200 mV, 100 nA), and the calibration came out a clock early with both codes
* 0. These sources drive nothing: from steps_from, 0.75 us before release, their corners fall 6,
* 4, 2 and 0.5 ns before and 0.5, 1, 2, 3, 4, 6, 8 and 10 ns after each of the next 20 clk18
* edges (10 us, past the 8 clocks that calibration may take), so that the steps through each edge
* are short and a deck can run at a truncation tolerance of 3 rather than the configuration's 1.
vclk18_steps clk18_steps 0 pulse(0 1 {steps_from - 6n} 2n 1.5n 2n 500n 20)
rclk18_steps clk18_steps 0 1k
vclk18_after clk18_after 0 pulse(0 1 {steps_from + 0.5n} 0.5n 1n 1n 500n 20)
rclk18_after clk18_after 0 1k
vclk18_late clk18_late 0 pulse(0 1 {steps_from + 4n} 2n 2n 2n 500n 20)
rclk18_late clk18_late 0 1k
