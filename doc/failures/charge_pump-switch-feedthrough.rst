Charge pump ripple from unequal switch feedthrough
==================================================

In the first locked run into the loop filter, vctrl dipped by 12 mV for the
whole of each 200 ps pulse, and the ripple was 19 mV peak to peak. The up
switches were 32 um PMOS and the dn switches 16 um NMOS, so the falling upb
edge coupled about twice the charge of the rising dn edge into out.

The dn switches are now 32 um as well. The gate charges of the two edges
cancel, and the ripple in a locked cycle is about 5 mV at tt. The extra
switch width adds about 10 fF to out.
