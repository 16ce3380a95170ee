* Core with known parameters
* A series gate resistance into a capacitor, and a channel current with linear, square and cubic terms
* about a gate bias of 0.5 V on a lagged copy of the voltage across that capacitor. The channel draws its
* current from a node held at ground, and a first-order lag passes that current to the drain, as a
* cascode does. The extra resistors are noiseless, so that only rgate and rout set the noise.
.subckt core_known g s d gm3=0.8 tau=9p tcas=40p cgb=0.15p csb=0.23p cgx=0.12p csx=0.09p gmb=2.2m
+ ggb=50u gsb=30u cdg=12f gdg=2u cds=5f cdb=0.2p gdb=10u

* gate-source branch
rgate g gi 4
cgate gi s 0.7p

* gate and source to ground
ccgb g 0 {cgb}
rggb g 0 {1/ggb} noisy=0
ccsb s 0 {csb}
rgsb s 0 {1/gsb} noisy=0

* transconductance lag
elag lagin 0 gi s 1
rlag lagin lag 1 noisy=0
clag lag 0 {tau}

* channel current out of the cascode node, with the gate's and the source's coupling into that node
bchannel x s i = 600u + 15m*(v(lag)-0.5) + 0.2*(v(lag)-0.5)*(v(lag)-0.5)
+ + gm3*(v(lag)-0.5)*(v(lag)-0.5)*(v(lag)-0.5) - gmb*v(s)
vcascode x 0 0
ccgx g x {cgx}
ccsx s x {csx}

* cascode lag to the drain
fcascode cascode 0 vcascode 1
rcascode cascode 0 1 noisy=0
ccascode cascode 0 {tcas}
gdrain d 0 cascode 0 1

* drain to source, ground and gate
rout d s 8k
ccds d s {cds}
ccdb d 0 {cdb}
rgdb d 0 {1/gdb} noisy=0
ccdg d g {cdg}
rgdg d g {1/gdg} noisy=0
.ends core_known
