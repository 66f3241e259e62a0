* Caber test-current injector

.subckt caber_injector VDD VSS IBASE ISTEP TEST SEL_R SEL_B INJ_R INJ_G INJ_B

* TEST inverter, long to cut its off current
xtest_inv_p test_bar TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, long for low off current
xtest_inv_n test_bar TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, long for low off current

* red step enable, active low
xnand_r_p1 step_r_bar TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, long
xnand_r_p2 step_r_bar SEL_R VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, long
xnand_r_n1 step_r_bar TEST nand_r_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, long
xnand_r_n2 nand_r_mid SEL_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, long

* blue step enable, active low
xnand_b_p1 step_b_bar TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, long
xnand_b_p2 step_b_bar SEL_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, long
xnand_b_n1 step_b_bar TEST nand_b_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, long
xnand_b_n2 nand_b_mid SEL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, long

* base input
* The stacked diode puts IBASE at two V_GS, which biases the turn cascodes below so that
* the turn devices see the diode's own drain voltage. Without it the PMOS outputs ran 8 to 11 % high.
xbase_diode base_low base_low VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion at 1 nA, 4 um2 for matching
xbase_cascode_diode IBASE IBASE base_low VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode replica, short
xbase_pass base_gate TEST base_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes a low gate voltage
xbase_clamp base_gate test_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line to VSS, TEST low

* step input
xstep_diode step_low step_low VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the base diode
xstep_cascode_diode ISTEP ISTEP step_low VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode replica, short
xstep_pass step_gate TEST step_low VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes a low gate voltage
xstep_clamp step_gate test_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate line to VSS, TEST low

* base turn to the PMOS line
xbase_turn base_turn_mid base_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with the base diode
xbase_turn_cascode base_pgate IBASE base_turn_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the cascode diode
xbase_pdiode base_pgate base_pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion at 1 nA, 4 um2
xbase_pclamp base_pgate TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS line to VDD, TEST low

* step turn to the PMOS line
xstep_turn step_turn_mid step_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with the step diode
xstep_turn_cascode step_pgate ISTEP step_turn_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the cascode diode
xstep_pdiode step_pgate step_pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the base pdiode
xstep_pclamp step_pgate TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS line to VDD, TEST low

* Outputs are tee switches. With TEST low each middle node is clamped to the far rail, so the
* output switch has its gate reverse-biased and only its drain junction (and, on the pfets,
* gate-induced drain leakage) reaches the photodiode node. Each node sees one minimum
* diffusion, about 0.25 fF on PD_R and PD_B and 0.3 fF on PD_G.

* green sink
xgreen_mirror green_mid base_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with the base diode
xgreen_switch INJ_G TEST green_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum diffusion on PD_G, long
xgreen_tee green_mid TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ middle node to VDD, TEST low

* red source, base and step joined ahead of one output switch
* The step is gated at its mirror's gate, not by a switch in its drain. A drain switch's
* gate edge kicked about 1 fC out of PD_R as SEL_R rose, and that fired R/G OFF first.
xred_mirror red_mid base_pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with the base pdiode
xred_step_mirror red_mid red_step_gate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with the step pdiode
xred_step_pass red_step_gate step_r_bar step_pgate VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ step line to the mirror, step on
xred_step_clamp red_step_gate step_r VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror gate to VDD, step off
xred_step_inv_p step_r step_r_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, long
xred_step_inv_n step_r step_r_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, long
xred_switch INJ_R test_bar red_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum diffusion on PD_R, long
xred_tee red_mid test_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ middle node to VSS, TEST low

* blue source
xblue_mirror blue_mid base_pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with the base pdiode
xblue_step_mirror blue_mid blue_step_gate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with the step pdiode
xblue_step_pass blue_step_gate step_b_bar step_pgate VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ step line to the mirror, step on
xblue_step_clamp blue_step_gate step_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror gate to VDD, step off
xblue_step_inv_p step_b step_b_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, long
xblue_step_inv_n step_b step_b_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, long
xblue_switch INJ_B test_bar blue_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum diffusion on PD_B, long
xblue_tee blue_mid test_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ middle node to VSS, TEST low

.ends caber_injector
