* Input thresholds and output levels follow the VDD and VSS pins, so the
* model stays right while a bench ramps the supply.
.subckt seq_rtl CLK PD PDA CLAMP READY VDD VSS

* INPUT BRIDGES
Emid mid VSS VDD VSS 0.5
Aclk [%vd(CLK mid)] [clk_d] seq_adc
Apd [%vd(PD mid)] [pd_d] seq_adc
.model seq_adc adc_bridge in_low=0 in_high=0

* RTL
* Icarus matches the vectors to the module ports in declaration order.
Artl [clk_d pd_d] [pda_d clamp_d ready_d] seq_vlog
* ngspice lower-cases this path, so it climbs from the run folder (build/signoff/NAME/spec/BENCH/CORNER)
* instead of naming the project root, which may hold capitals.
.model seq_vlog d_cosim simulation="ivlng" sim_args=["../../../../../../build/seq/seq.vvp"]

* OUTPUT BRIDGES
Apda [pda_d] [pda_unit] seq_dac
Aclamp [clamp_d] [clamp_unit] seq_dac
Aready [ready_d] [ready_unit] seq_dac
.model seq_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* OUTPUT DRIVE
* Each bridge level is scaled to the supply and driven through 1 kOhm,
* about the output resistance of a small kit cell.
Bpda pda_drive VSS V=V(pda_unit)*V(VDD,VSS)
Bclamp clamp_drive VSS V=V(clamp_unit)*V(VDD,VSS)
Bready ready_drive VSS V=V(ready_unit)*V(VDD,VSS)
Rpda pda_drive PDA 1k
Rclamp clamp_drive CLAMP 1k
Rready ready_drive READY 1k

.ends seq_rtl
