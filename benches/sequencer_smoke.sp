Sequencer co-simulation smoke test

.include $ROOT/benches/sequencer_cosim.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"] delay=10p

VDDQ vddq 0 {vdd}

* Clock, reset and start
VCLK clk_src 0 PULSE(0 {vdd} 1n 30p 30p 970p 2n)
VRST rst_src 0 PWL(0 0 4n 0 4.03n {vdd})
VSTART start_src 0 PWL(0 0 10n 0 10.03n {vdd} 16n {vdd} 16.03n 0)
XCLK clk clk_src vddq 0 sg13g2_buf_4
XRST rst_n rst_src vddq 0 sg13g2_buf_1
XSTART start start_src vddq 0 sg13g2_buf_1

* CLKD: clock gated by CKE, then buffered
XGATE clk_gated clk cke vddq 0 sg13g2_and2_1
XCLKD1 clkd1 clk_gated vddq 0 sg13g2_buf_1
XCLKD2 clkd2 clkd1 vddq 0 sg13g2_buf_1
XCLKD3 clkd clkd2 vddq 0 sg13g2_buf_4

* Stand-in ring and counter: one count per window
XWIN win clkd arm vddq 0 sg13g2_and2_1
XQ0 q0 q0n win q0n vddq vddq 0 sg13g2_dfrbp_1
XQ1 q1 q1n q0n q1n vddq vddq 0 sg13g2_dfrbp_1
XQ2 q2 q2n q1n q2n vddq vddq 0 sg13g2_dfrbp_1
XQ3 q3 q3n q2n q3n vddq vddq 0 sg13g2_dfrbp_1

XSEQ clk rst_n clkd q3 q2 q1 q0 start cke arm run runb pol d4 d3 d2 d1 d0 busy valid
+ c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vddq 0
+ sequencer_cosim windows=8 code_first=5 code_last=5

.control
save v(vddq) v(win) v(run) v(busy) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
+ v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16) v(c17) v(c18) v(c19)
tran 10p 100n

* Read the count bits at the end
let last = length(time) - 1
let half = v(vddq)[last] / 2
let count = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19
  let count = count + weight * (v($bit)[last] gt half)
  let weight = weight * 2
end

* Count rising window edges with RUN high and with RUN low
let window = v(win) gt half
let running = v(run) gt half
let rises = window[1,last] gt window[0,last - 1]
let arm_windows = length(rises) * mean(rises * running[1,last])
let clear_windows = length(rises) * mean(rises * (1 - running[1,last]))
let busy_end = v(busy)[last] gt half
print count arm_windows clear_windows busy_end
.endc
