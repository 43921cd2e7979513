* ==============================================================================
* models_global.spice    stand-in for the kit's global parameters
* ==============================================================================
.param
+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor Ca CBCM data
