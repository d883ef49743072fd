* netlist_known.json as SPICE, pin order typed from the kit subcircuits
.subckt netlist_known
+ clk rst_n a q y
+ vddd vss
X0 a vss vss vddd vddd inverted sky130_fd_sc_hd__inv_1
X1 clk inverted rst_n vss vss vddd vddd q sky130_fd_sc_hd__dfrtp_1
X2 q inverted vss vss vddd vddd y sky130_fd_sc_hd__nor2b_1
.ends netlist_known
