* ============================================================================
* target.inc : trim target forced by the tester on VTRIM
* ============================================================================
* tt output at the logarithmic centre code 20, rounded to 1 mV, from the dac
* bench at tt on the extracted core (0.44672 V). One value for every corner
* and sample.
.param vtarget = 0.447
.csparam vtarget = 0.447
