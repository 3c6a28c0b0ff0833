model window: the window at the ring's gates against the rail, with the chosen trim code


.param trim=0 wrail=1.11

* supplies
VQ VDDQ 0 {vdd}
VR VRAIL 0 {wrail}

* 500 MHz window clock, ARM and trim through kit cells
VCK ck 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)
XCK CLKD ck VDDQ 0 sg13g2_buf_4
VARM armsrc 0 pwl(0 0 2.5n 0 2.53n {vdd})
XARM ARM armsrc VDDQ 0 sg13g2_buf_1
VT1 t1src 0 {vdd*floor(trim/2)}
VT0 t0src 0 {vdd*(trim-2*floor(trim/2))}
XT1 TRIM1 t1src VDDQ 0 sg13g2_buf_1
XT0 TRIM0 t0src VDDQ 0 sg13g2_buf_1
VRUN runsrc 0 {vdd}
XRQ RUNQ runsrc VDDQ 0 sg13g2_buf_1
XRQB RUNQB runsrc VDDQ 0 sg13g2_inv_1

* window path with the ring as load
XOS CLKD ARM TRIM1 TRIM0 S SB P PB VDDQ 0 one_shot
XLSS S SB SR VRAIL 0 level_shifter
XLSP P PB PR VRAIL 0 level_shifter
XLSR RUNQ RUNQB RUNR VRAIL 0 level_shifter
XDRV SR PR EN ENB VRAIL 0 gate_driver
XRING EN ENB RUNR TAP VRAIL 0 gated_ring
* TAP loaded like the counter's input, as in the block runs; the counter
* itself moved no window and took a third of the run's time
XTAP TAPB TAP VRAIL 0 sg13g2_inv_2

.save v(EN)
