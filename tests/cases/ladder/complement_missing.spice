* ******************************************************************************
* complement_missing.spice : no gate drives trim1_b
* ******************************************************************************
.subckt ramp_gen avdd vss en en_b rst rst_b vramp0 iramp vbp_ota trim_hv0 trim_hv1 trim_hv2 trim_hv3 ramp

XD0    iramp     iramp      vss       vss  sg13_hv_nmos w=10u    l=4u     ng=10
XD1    seg1      iramp      vss       vss  sg13_hv_nmos w=1u     l=4u     ng=1
XD2    seg2      iramp      vss       vss  sg13_hv_nmos w=1u     l=4u     ng=1
XD3    seg3      iramp      vss       vss  sg13_hv_nmos w=1u     l=4u     ng=1
XD4    seg4      iramp      vss       vss  sg13_hv_nmos w=1u     l=4u     ng=1
XD5    seg5      iramp      vss       vss  sg13_hv_nmos w=1u     l=4u     ng=1
XD6    seg6      iramp      vss       vss  sg13_hv_nmos w=1u     l=4u     ng=1
XD7    seg7      iramp      vss       vss  sg13_hv_nmos w=1u     l=4u     ng=1
XD8    seg8      iramp      vss       vss  sg13_hv_nmos w=1u     l=4u     ng=1
XD9    seg9      iramp      vss       vss  sg13_hv_nmos w=1u     l=4u     ng=1
XD10   seg10     iramp      vss       vss  sg13_hv_nmos w=1u     l=4u     ng=1
XD11   seg11     iramp      vss       vss  sg13_hv_nmos w=1u     l=4u     ng=1
XD12   seg12     iramp      vss       vss  sg13_hv_nmos w=1u     l=4u     ng=1
XD13   seg13     iramp      vss       vss  sg13_hv_nmos w=1u     l=4u     ng=1
XD14   seg14     iramp      vss       vss  sg13_hv_nmos w=1u     l=4u     ng=1
XD15   seg15     iramp      vss       vss  sg13_hv_nmos w=1u     l=4u     ng=1
XO     dac_out   iramp      vss       vss  sg13_hv_nmos w=5u     l=4u     ng=5

XL1_0  seg1      trim0_b    seg2      vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL2_1  seg2      trim1_b    seg3      vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL3_0  seg3      trim0_b    seg4      vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL3_1  seg3      trim1_b    seg4      vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL4_2  seg4      trim2_b    seg5      vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL5_0  seg5      trim0_b    seg6      vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL5_2  seg5      trim2_b    seg6      vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL6_1  seg6      trim1_b    seg7      vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL6_2  seg6      trim2_b    seg7      vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL7_0  seg7      trim0_b    seg8      vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL7_1  seg7      trim1_b    seg8      vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL7_2  seg7      trim2_b    seg8      vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL8_3  seg8      trim3_b    seg9      vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL9_0  seg9      trim0_b    seg10     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL9_3  seg9      trim3_b    seg10     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL10_1 seg10     trim1_b    seg11     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL10_3 seg10     trim3_b    seg11     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL11_0 seg11     trim0_b    seg12     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL11_1 seg11     trim1_b    seg12     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL11_3 seg11     trim3_b    seg12     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL12_2 seg12     trim2_b    seg13     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL12_3 seg12     trim3_b    seg13     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL13_0 seg13     trim0_b    seg14     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL13_2 seg13     trim2_b    seg14     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL13_3 seg13     trim3_b    seg14     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL14_1 seg14     trim1_b    seg15     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL14_2 seg14     trim2_b    seg15     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL14_3 seg14     trim3_b    seg15     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL15_0 seg15     trim0_b    iramp     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL15_1 seg15     trim1_b    iramp     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL15_2 seg15     trim2_b    iramp     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XL15_3 seg15     trim3_b    iramp     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1

XNP0a  trim0_b   trim_hv0   avdd      avdd sg13_hv_pmos w=0.5u   l=0.5u   ng=1
XNP0b  trim0_b   en         avdd      avdd sg13_hv_pmos w=0.5u   l=0.5u   ng=1
XNN0a  trim0_b   trim_hv0   nand0     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XNN0b  nand0     en         vss       vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XNP2a  trim2_b   trim_hv2   avdd      avdd sg13_hv_pmos w=0.5u   l=0.5u   ng=1
XNP2b  trim2_b   en         avdd      avdd sg13_hv_pmos w=0.5u   l=0.5u   ng=1
XNN2a  trim2_b   trim_hv2   nand2     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XNN2b  nand2     en         vss       vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XNP3a  trim3_b   trim_hv3   avdd      avdd sg13_hv_pmos w=0.5u   l=0.5u   ng=1
XNP3b  trim3_b   en         avdd      avdd sg13_hv_pmos w=0.5u   l=0.5u   ng=1
XNN3a  trim3_b   trim_hv3   nand3     vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XNN3b  nand3     en         vss       vss  sg13_hv_nmos w=1u     l=0.5u   ng=1

XSRUN  dac_out   rst_b      inv       vss  sg13_hv_nmos w=1u     l=0.6u   ng=1
XSPRK  dac_out   rst        ramp      vss  sg13_hv_nmos w=1u     l=0.6u   ng=1
XKN3   iramp     en_b       vss       vss  sg13_hv_nmos w=0.5u   l=0.6u   ng=1

.ends ramp_gen
