* freqdual-sar top level
.subckt freqdual vinp vinn vrefp vrefn clk rst_n slow dout5 dout4 dout3 dout2 dout1 dout0 valid vdda vddd vss

* supply straps
* Each block takes vdda through its own metal-4 strap from the macro's supply ring, about 0.5 ohm
* (10 squares of 0.047 ohm). The straps also let the benches read each block's share of the energy.
rsupply_sampler vdda vdda_sampler 0.5
rsupply_dac vdda vdda_dac 0.5
rsupply_bank vdda vdda_bank 0.5

* samplers
xsample_p vinp top_p0 top_p1 top_p2 top_p3 sample vdda_sampler vss sampler
xsample_n vinn top_n0 top_n1 top_n2 top_n3 sample vdda_sampler vss sampler

* P arrays take the code, N arrays its complement
xdac_p0 top_p0 dacp0_5 dacp0_4 dacp0_3 dacp0_2 dacp0_1 dacp0_0 vrefp vrefn vdda_dac vss cdac
xdac_p1 top_p1 dacp1_5 dacp1_4 dacp1_3 dacp1_2 dacp1_1 dacp1_0 vrefp vrefn vdda_dac vss cdac
xdac_p2 top_p2 dacp2_5 dacp2_4 dacp2_3 dacp2_2 dacp2_1 dacp2_0 vrefp vrefn vdda_dac vss cdac
xdac_p3 top_p3 dacp3_5 dacp3_4 dacp3_3 dacp3_2 dacp3_1 dacp3_0 vrefp vrefn vdda_dac vss cdac
xdac_n0 top_n0 dacn0_5 dacn0_4 dacn0_3 dacn0_2 dacn0_1 dacn0_0 vrefp vrefn vdda_dac vss cdac
xdac_n1 top_n1 dacn1_5 dacn1_4 dacn1_3 dacn1_2 dacn1_1 dacn1_0 vrefp vrefn vdda_dac vss cdac
xdac_n2 top_n2 dacn2_5 dacn2_4 dacn2_3 dacn2_2 dacn2_1 dacn2_0 vrefp vrefn vdda_dac vss cdac
xdac_n3 top_n3 dacn3_5 dacn3_4 dacn3_3 dacn3_2 dacn3_1 dacn3_0 vrefp vrefn vdda_dac vss cdac

* comparator bank
xbank top_p0 top_p1 top_p2 top_p3 top_n0 top_n1 top_n2 top_n3 cmp_clk slow
+ dec6 dec5 dec4 dec3 dec2 dec1 dec0 vdda_bank vss bank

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

* wires between the blocks
* Lengths from the floorplan in the README at 0.161 fF/um (metal 2 on its 0.46 um routing pitch,
* neighbours on both sides, over field). The top plates keep the 8 fF inside cdac.
* code nets, 26 to 86 um from the logic column to each array's driver row
cwire_dacp0_5 dacp0_5 vss 10.6f
cwire_dacp0_4 dacp0_4 vss 10.6f
cwire_dacp0_3 dacp0_3 vss 10.6f
cwire_dacp0_2 dacp0_2 vss 10.6f
cwire_dacp0_1 dacp0_1 vss 10.6f
cwire_dacp0_0 dacp0_0 vss 10.6f
cwire_dacn0_5 dacn0_5 vss 13.8f
cwire_dacn0_4 dacn0_4 vss 13.8f
cwire_dacn0_3 dacn0_3 vss 13.8f
cwire_dacn0_2 dacn0_2 vss 13.8f
cwire_dacn0_1 dacn0_1 vss 13.8f
cwire_dacn0_0 dacn0_0 vss 13.8f
cwire_dacp1_5 dacp1_5 vss 4.2f
cwire_dacp1_4 dacp1_4 vss 4.2f
cwire_dacp1_3 dacp1_3 vss 4.2f
cwire_dacp1_2 dacp1_2 vss 4.2f
cwire_dacp1_1 dacp1_1 vss 4.2f
cwire_dacp1_0 dacp1_0 vss 4.2f
cwire_dacn1_5 dacn1_5 vss 7.4f
cwire_dacn1_4 dacn1_4 vss 7.4f
cwire_dacn1_3 dacn1_3 vss 7.4f
cwire_dacn1_2 dacn1_2 vss 7.4f
cwire_dacn1_1 dacn1_1 vss 7.4f
cwire_dacn1_0 dacn1_0 vss 7.4f
cwire_dacp2_5 dacp2_5 vss 7.2f
cwire_dacp2_4 dacp2_4 vss 7.2f
cwire_dacp2_3 dacp2_3 vss 7.2f
cwire_dacp2_2 dacp2_2 vss 7.2f
cwire_dacp2_1 dacp2_1 vss 7.2f
cwire_dacp2_0 dacp2_0 vss 7.2f
cwire_dacn2_5 dacn2_5 vss 4.0f
cwire_dacn2_4 dacn2_4 vss 4.0f
cwire_dacn2_3 dacn2_3 vss 4.0f
cwire_dacn2_2 dacn2_2 vss 4.0f
cwire_dacn2_1 dacn2_1 vss 4.0f
cwire_dacn2_0 dacn2_0 vss 4.0f
cwire_dacp3_5 dacp3_5 vss 13.7f
cwire_dacp3_4 dacp3_4 vss 13.7f
cwire_dacp3_3 dacp3_3 vss 13.7f
cwire_dacp3_2 dacp3_2 vss 13.7f
cwire_dacp3_1 dacp3_1 vss 13.7f
cwire_dacp3_0 dacp3_0 vss 13.7f
cwire_dacn3_5 dacn3_5 vss 10.5f
cwire_dacn3_4 dacn3_4 vss 10.5f
cwire_dacn3_3 dacn3_3 vss 10.5f
cwire_dacn3_2 dacn3_2 vss 10.5f
cwire_dacn3_1 dacn3_1 vss 10.5f
cwire_dacn3_0 dacn3_0 vss 10.5f

* bank outputs, 35 to 88 um from the latches to the logic column
cwire_dec0 dec0 vss 14.1f
cwire_dec1 dec1 vss 12.1f
cwire_dec2 dec2 vss 10.1f
cwire_dec3 dec3 vss 5.6f
cwire_dec4 dec4 vss 5.6f
cwire_dec5 dec5 vss 8.7f
cwire_dec6 dec6 vss 10.7f

* clocks and mode
cwire_cmp_clk cmp_clk vss 5.6f
cwire_sample sample vss 27.5f
cwire_slow slow vss 10.8f
cwire_clk clk vss 8f
cwire_rst_n rst_n vss 8f
.ends freqdual
