* freqdual-sar top level
.subckt freqdual vinp vinn vrefp vrefn clk rst_n slow dout5 dout4 dout3 dout2 dout1 dout0 valid vdda vddd vss

* samplers
xsample_p vinp top_p0 top_p1 top_p2 top_p3 sample vdda vss sampler
xsample_n vinn top_n0 top_n1 top_n2 top_n3 sample vdda vss sampler

* P arrays take the code, N arrays its complement
xdac_p0 top_p0 dacp0_5 dacp0_4 dacp0_3 dacp0_2 dacp0_1 dacp0_0 vrefp vrefn vdda vss cdac
xdac_p1 top_p1 dacp1_5 dacp1_4 dacp1_3 dacp1_2 dacp1_1 dacp1_0 vrefp vrefn vdda vss cdac
xdac_p2 top_p2 dacp2_5 dacp2_4 dacp2_3 dacp2_2 dacp2_1 dacp2_0 vrefp vrefn vdda vss cdac
xdac_p3 top_p3 dacp3_5 dacp3_4 dacp3_3 dacp3_2 dacp3_1 dacp3_0 vrefp vrefn vdda vss cdac
xdac_n0 top_n0 dacn0_5 dacn0_4 dacn0_3 dacn0_2 dacn0_1 dacn0_0 vrefp vrefn vdda vss cdac
xdac_n1 top_n1 dacn1_5 dacn1_4 dacn1_3 dacn1_2 dacn1_1 dacn1_0 vrefp vrefn vdda vss cdac
xdac_n2 top_n2 dacn2_5 dacn2_4 dacn2_3 dacn2_2 dacn2_1 dacn2_0 vrefp vrefn vdda vss cdac
xdac_n3 top_n3 dacn3_5 dacn3_4 dacn3_3 dacn3_2 dacn3_1 dacn3_0 vrefp vrefn vdda vss cdac

* comparator bank
xbank top_p0 top_p1 top_p2 top_p3 top_n0 top_n1 top_n2 top_n3 cmp_clk slow
+ dec6 dec5 dec4 dec3 dec2 dec1 dec0 vdda vss bank

* conversion logic, synthesized to kit cells
xlogic clk rst_n dec0 dec1 dec2 dec3 dec4 dec5 dec6 sample cmp_clk
+ dacp0_0 dacp0_1 dacp0_2 dacp0_3 dacp0_4 dacp0_5 dacp1_0 dacp1_1 dacp1_2 dacp1_3 dacp1_4 dacp1_5
+ dacp2_0 dacp2_1 dacp2_2 dacp2_3 dacp2_4 dacp2_5 dacp3_0 dacp3_1 dacp3_2 dacp3_3 dacp3_4 dacp3_5
+ dacn0_0 dacn0_1 dacn0_2 dacn0_3 dacn0_4 dacn0_5 dacn1_0 dacn1_1 dacn1_2 dacn1_3 dacn1_4 dacn1_5
+ dacn2_0 dacn2_1 dacn2_2 dacn2_3 dacn2_4 dacn2_5 dacn3_0 dacn3_1 dacn3_2 dacn3_3 dacn3_4 dacn3_5
+ dout0 dout1 dout2 dout3 dout4 dout5 valid vddd vss sar_ctrl

* reference decoupling
* About 20 pF across the references holds the droop of a full MSB step of all eight arrays to a few mV.
xdecouple_ref vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
xdecouple_refp vrefp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
xdecouple_refn vrefn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
.ends freqdual
