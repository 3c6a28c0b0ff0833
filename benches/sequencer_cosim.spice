* Sequencer under d_cosim

* Every deck that instances sequencer_cosim defines the d_cosim model sequencer_rtl, because
* only the deck gets $ROOT replaced. Icarus runs one design per ngspice process, so a deck
* holds one instance at most. windows must stay below 2048.
*
* .model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"] delay=10p

.subckt sequencer_cosim CLK RST_N CLKD CNT3 CNT2 CNT1 CNT0 START CKE ARM RUN RUNB POL D4 D3 D2 D1 D0
+ BUSY VALID C19 C18 C17 C16 C15 C14 C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 VDDQ VSS
+ windows=32 code_first=0 code_last=0

* Read the pins at half of VDDQ
APINS [CLK RST_N CLKD CNT3 CNT2 CNT1 CNT0 START] [clk_i rst_i clkd_i cnt3_i cnt2_i cnt1_i cnt0_i start_i] pin_adc
.model pin_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Set the setup bits from the parameters
VW10 w10_a VSS {floor(windows/1024)-2*floor(windows/2048)}
VW9 w9_a VSS {floor(windows/512)-2*floor(windows/1024)}
VW8 w8_a VSS {floor(windows/256)-2*floor(windows/512)}
VW7 w7_a VSS {floor(windows/128)-2*floor(windows/256)}
VW6 w6_a VSS {floor(windows/64)-2*floor(windows/128)}
VW5 w5_a VSS {floor(windows/32)-2*floor(windows/64)}
VW4 w4_a VSS {floor(windows/16)-2*floor(windows/32)}
VW3 w3_a VSS {floor(windows/8)-2*floor(windows/16)}
VW2 w2_a VSS {floor(windows/4)-2*floor(windows/8)}
VW1 w1_a VSS {floor(windows/2)-2*floor(windows/4)}
VW0 w0_a VSS {floor(windows/1)-2*floor(windows/2)}
VF5 f5_a VSS {floor(code_first/32)-2*floor(code_first/64)}
VF4 f4_a VSS {floor(code_first/16)-2*floor(code_first/32)}
VF3 f3_a VSS {floor(code_first/8)-2*floor(code_first/16)}
VF2 f2_a VSS {floor(code_first/4)-2*floor(code_first/8)}
VF1 f1_a VSS {floor(code_first/2)-2*floor(code_first/4)}
VF0 f0_a VSS {floor(code_first/1)-2*floor(code_first/2)}
VL5 l5_a VSS {floor(code_last/32)-2*floor(code_last/64)}
VL4 l4_a VSS {floor(code_last/16)-2*floor(code_last/32)}
VL3 l3_a VSS {floor(code_last/8)-2*floor(code_last/16)}
VL2 l2_a VSS {floor(code_last/4)-2*floor(code_last/8)}
VL1 l1_a VSS {floor(code_last/2)-2*floor(code_last/4)}
VL0 l0_a VSS {floor(code_last/1)-2*floor(code_last/2)}
ASETUP [w10_a w9_a w8_a w7_a w6_a w5_a w4_a w3_a w2_a w1_a w0_a f5_a f4_a f3_a f2_a f1_a f0_a l5_a l4_a l3_a l2_a l1_a l0_a]
+ [w10_i w9_i w8_i w7_i w6_i w5_i w4_i w3_i w2_i w1_i w0_i f5_i f4_i f3_i f2_i f1_i f0_i l5_i l4_i l3_i l2_i l1_i l0_i] setup_adc
.model setup_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* Run the RTL
ASEQ [clk_i rst_i clkd_i cnt3_i cnt2_i cnt1_i cnt0_i start_i
+ w10_i w9_i w8_i w7_i w6_i w5_i w4_i w3_i w2_i w1_i w0_i f5_i f4_i f3_i f2_i f1_i f0_i l5_i l4_i l3_i l2_i l1_i l0_i]
+ [cke_o arm_o run_o pol_o d4_o d3_o d2_o d1_o d0_o busy_o valid_o
+ c19_o c18_o c17_o c16_o c15_o c14_o c13_o c12_o c11_o c10_o c9_o c8_o c7_o c6_o c5_o c4_o c3_o c2_o c1_o c0_o] sequencer_rtl

* Drive the channel pins through standard cells
ACTL [cke_o arm_o run_o pol_o d4_o d3_o d2_o d1_o d0_o] [cke_a arm_a run_a pol_a d4_a d3_a d2_a d1_a d0_a] pin_dac
.model pin_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p
XCKE CKE cke_a VDDQ VSS sg13g2_buf_1
XARM ARM arm_a VDDQ VSS sg13g2_buf_1
XRUN RUN run_a VDDQ VSS sg13g2_buf_1
XPOL POL pol_a VDDQ VSS sg13g2_buf_1
XD4 D4 d4_a VDDQ VSS sg13g2_buf_1
XD3 D3 d3_a VDDQ VSS sg13g2_buf_1
XD2 D2 d2_a VDDQ VSS sg13g2_buf_1
XD1 D1 d1_a VDDQ VSS sg13g2_buf_1
XD0 D0 d0_a VDDQ VSS sg13g2_buf_1
XRUNB RUNB run_a VDDQ VSS sg13g2_inv_1

* Report the count and flags as levels
AREPORT [busy_o valid_o c19_o c18_o c17_o c16_o c15_o c14_o c13_o c12_o c11_o c10_o c9_o c8_o c7_o c6_o c5_o c4_o c3_o c2_o c1_o c0_o]
+ [BUSY VALID C19 C18 C17 C16 C15 C14 C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0] pin_dac

.ends sequencer_cosim
