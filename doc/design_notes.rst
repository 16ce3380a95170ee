Design notes
============

Each design failure met while building Emmol is kept here with its cause and its fix.

RF core sizing
--------------

The first sizing used a cascode of half M1's width at 0.25 um with a low-pass match built from a 15 nH
series inductor and a 5 pF DC block. S21 was only 3.6 dB at tt (rf deck on the schematic with a
single-device M1). The drain tank was far from resonance, and the match lifted 50 ohm to only a few
hundred ohm while the series inductor's Q of 10 lost a third of the power. A coordinate search over Lg,
Cex, the drain capacitor and the match inductor, with Ls held at 1 nH and Ld at 40 nH, moved the tank to
resonance and raised the drain load near 1 kohm. S21 became 13.8 dB at tt and 13.0 dB at ss_hot.

Left free, the same search drove Ls towards zero, because M1 alone already shows about 19 ohm of real
input impedance at 915 MHz (gate resistance and Cgd feedback through the cascode node). The input match
then depended on M1's parasitics alone. Ls is held at 1 nH so that gm Ls / Ct sets part of Re(Zin), which
keeps S11 steady across corners.
