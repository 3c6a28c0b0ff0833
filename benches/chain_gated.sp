chain: whole channel with the sequencer, clearing windows and one burst

.include $ROOT/cells/channel.spice
.include $ROOT/benches/sequencer_cosim.spice
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"] delay=10p
.param trim=0 burst=32

* supplies, ramped from 0 V
* The operating point failed at ss_cold, 0.90 V, so the run starts from 0 V
* with uic; the sequencer's reset and the clearing windows come after the ramp.
VQ VDDQ 0 pwl(0 0 2n {vdd})
VR VRAIL 0 pwl(0 0 2n {vrail})
VB VDDB 0 pwl(0 0 2n {vdd})

* clock, reset, start and trim
VCLK clksrc 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)
XCLK CLK clksrc VDDB 0 sg13g2_buf_4
VRST rstsrc 0 pwl(0 0 4n 0 4.03n {vdd})
XRST RST_N rstsrc VDDB 0 sg13g2_buf_1
VSTART startsrc 0 pwl(0 0 10n 0 10.03n {vdd} 16n {vdd} 16.03n 0)
XSTART START startsrc VDDB 0 sg13g2_buf_1
VT1 t1src 0 {vdd*floor(trim/2)}
VT0 t0src 0 {vdd*(trim-2*floor(trim/2))}
XT1 TRIM1 t1src VDDB 0 sg13g2_buf_1
XT0 TRIM0 t0src VDDB 0 sg13g2_buf_1

* sequencer and channel
XSEQ CLK RST_N CLKD CNT3 CNT2 CNT1 CNT0 START CKE ARM RUNQ RUNQB POL D4 D3 D2 D1 D0 BUSY VALID
+ C19 C18 C17 C16 C15 C14 C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 VDDQ 0
+ sequencer_cosim windows={burst} code_first=8 code_last=8
XCH CLK CKE POL D4 D3 D2 D1 D0 ARM TRIM1 TRIM0 RUNQ RUNQB S SB P PB S SB P PB
+ CLKD CNT3 CNT2 CNT1 CNT0 VDDQ VRAIL 0 channel

.save v(xch.en) v(xch.tap) v(xch.xring.h0) v(xch.xring.h1) v(xch.xring.h2) v(CLKD) v(CNT0) v(CNT1) v(CNT2) v(CNT3) v(VALID) v(BUSY) v(VDDQ)
+ v(C0) v(C1) v(C2) v(C3) v(C4) v(C5) v(C6) v(C7) v(C8) v(C9) v(C10) v(C11) v(C12) v(C13)
+ v(C14) v(C15) v(C16) v(C17) v(C18) v(C19)

.control
set wr_singlescale
set wr_vecnames
tran 10p 160n uic
wrdata chain_gated v(xch.en) v(xch.tap) v(CLKD) v(CNT0) v(CNT1) v(CNT2) v(CNT3)
wrdata chain_held v(xch.en) v(xch.xring.h0) v(xch.xring.h1) v(xch.xring.h2)

* read the count held after the count_valid pulse
let last = length(time) - 1
let half = v(VDDQ)[last] / 2
let valid = (vecmax(v(VALID)) gt half) * (v(BUSY)[last] lt half)
let count = 0
let weight = 1
foreach bit C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19
  let count = count + weight * (v($bit)[last] gt half)
  let weight = weight * 2
end
echo "reported_valid = $&valid"
echo "reported_count = $&count"
.endc
