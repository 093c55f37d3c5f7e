* Behavioural output buffer
* Bring-up only. A unity buffer with a 100 ohm output.
.subckt outbuf q clk_out vdd vss
ebuf drive vss q vss 1
rout drive clk_out 100
.ends outbuf
