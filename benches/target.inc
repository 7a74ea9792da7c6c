* ============================================================================
* target.inc : trim target forced by the tester on VTRIM
* ============================================================================
* tt output at the logarithmic centre code 20, rounded to 1 mV, from the dac
* bench at tt. One value for every corner and sample.
.param vtarget = 0.449
.csparam vtarget = 0.449
