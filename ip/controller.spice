* State controller: Icarus image in d_cosim, with bridges that stand for the core cells' pins

.subckt controller VDD GND CLK ST BGOOD CMP1 WIN_HI WIN_LO PUP PDOWN TM_EN TM_MODE1 TM_MODE0
+ CL0 CL1 CH0 CH1 BST RUN TOP DITHER DRST STATE1 STATE0 PUP_O PDOWN_O

* Inputs, switching at half the core rail
AIN [CLK ST BGOOD CMP1 WIN_HI WIN_LO PUP PDOWN TM_EN TM_MODE1 TM_MODE0]
+ [clk_d st_d bgood_d cmp1_d hi_d lo_d pup_d pdown_d tmen_d tm1_d tm0_d] core_in
.model core_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* Input pin loads of core cells
CCLK CLK GND 5f
CST ST GND 2f
CBG BGOOD GND 2f
CCMP1 CMP1 GND 2f
CHI WIN_HI GND 2f
CLO WIN_LO GND 2f
CPU PUP GND 2f
CPD PDOWN GND 2f
CTMEN TM_EN GND 2f
CTM1 TM_MODE1 GND 2f
CTM0 TM_MODE0 GND 2f

* 500 ps stands for the flops' clock to output
ACTL [clk_d st_d bgood_d cmp1_d hi_d lo_d pup_d pdown_d tmen_d tm1_d tm0_d]
+ [l1_d l0_d h1_d h0_d bst_d run_d top_d di_d dr_d state1_d state0_d pupo_d pdo_d] controller_cosim
.model controller_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"] delay=500p

* Outputs on the core rail, 100 ps edges. An unknown output (before the power-on
* pulse) is shown as 0, the reset level of most of them, so that the operating
* point does not start with every level shifter at its switching point.
AOUT [l1_d l0_d h1_d h0_d bst_d run_d top_d di_d dr_d state1_d state0_d pupo_d pdo_d]
+ [CL1 CL0 CH1 CH0 BST RUN TOP DITHER DRST STATE1 STATE0 PUP_O PDOWN_O] core_out
.model core_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

.ends
