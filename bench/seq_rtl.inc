* SEQUENCER AS RTL
* The sequencer's RTL runs through d_cosim and Verilator (bench/seq_cosim.v) in every sequenced
* bench but the supply bench, because the standard-cell netlist with the trim search took about
* two thirds of a wake-up transient. The supply bench keeps the netlist, so that the VCCD current
* includes the cells' own.
* Inputs switch at VCCD/2, and each output swings in 1 ns behind 2 kohm, about a unit-drive cell.
* The bridges and the model take 0.1 ns each in place of their default 1 ns, so an output reaches
* VCCD/2 about 0.8 ns after CLK does, as the kit's flip-flop and clock gate take. The search's STEP
* edge sets the time that its sample measures.
* The bridges list the buses from the most significant bit, as bench/seq_cosim.v reads them.
.subckt gurbq_seq_rtl CLK RST_N EN BIAS_OK TRIM0 TRIM1 TRIM2 CAL AUTO CMP RUN READY CODE0 CODE1 CODE2 CODE3 CODE4
+ SEARCH AZ1 AZ2 STEP VCCD VSS
.model seq_in adc_bridge(in_low = {vccd/2} in_high = {vccd/2} rise_delay = 0.1n fall_delay = 0.1n)
.model seq_out dac_bridge(out_low = 0 out_high = {vccd} t_rise = 1n t_fall = 1n)
.model seq_logic d_cosim simulation = "$ROOT/build/seq/cosim/seq_cosim.so" delay = 0.1n
AIN [CLK RST_N EN BIAS_OK TRIM2 TRIM1 TRIM0 CAL AUTO CMP]
+ [clk_d rst_n_d en_d bias_ok_d trim2_d trim1_d trim0_d cal_d auto_d cmp_d] seq_in
ASEQ [clk_d rst_n_d en_d bias_ok_d trim2_d trim1_d trim0_d cal_d auto_d cmp_d]
+ [run_d ready_d code4_d code3_d code2_d code1_d code0_d search_d az1_d az2_d step_d] seq_logic
AOUT [run_d ready_d code4_d code3_d code2_d code1_d code0_d search_d az1_d az2_d step_d]
+ [run_drive ready_drive code4_drive code3_drive code2_drive code1_drive code0_drive
+ search_drive az1_drive az2_drive step_drive] seq_out
RRUN run_drive RUN 2k
RREADY ready_drive READY 2k
RCODE0 code0_drive CODE0 2k
RCODE1 code1_drive CODE1 2k
RCODE2 code2_drive CODE2 2k
RCODE3 code3_drive CODE3 2k
RCODE4 code4_drive CODE4 2k
RSEARCH search_drive SEARCH 2k
RAZ1 az1_drive AZ1 2k
RAZ2 az2_drive AZ2 2k
RSTEP step_drive STEP 2k
.ends gurbq_seq_rtl
