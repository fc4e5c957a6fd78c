* ******************************************************************************
* stability_no_gain.spice : ramp core whose loop gain stays at -60 dB
* ******************************************************************************
.subckt bias_ref avdd vss en en_b iramp vbp_ota vbp_cmp
RIRAMP iramp   vss     100k
ROTA   vbp_ota avdd    100k
RCMP   vbp_cmp avdd    100k
.ends bias_ref

.subckt ramp_gen avdd vss en en_b rst rst_b vramp0 iramp vbp_ota trim_hv0 trim_hv1 trim_hv2 trim_hv3 ramp
EINV   inv     vss     vramp0  vss   1e-3
RINV   inv     vss     1k
VRAMP  ramp    vss     1.0
.ends ramp_gen
