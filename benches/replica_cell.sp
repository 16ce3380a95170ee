LNA replica alone at 600 uA

* Supply on the cascode gate, node a held where R_a leaves it
vcascode vcas 0 {vdd}
va a 0 0.85

* MR stand-in, 600 uA from the drain pin into the source pin
ireplica drain source 600u

xreplica drain source a vcas 0 lna_replica

.control
set num_threads=1
save v(source) v(drain) v(a)
op
let source_mv = v(source) * 1e3
let source_ohm = v(source) / 600u
let cascode_vds_mv = (v(a) - v(drain)) * 1e3
echo "source_mv = $&source_mv"
echo "source_ohm = $&source_ohm"
echo "cascode_vds_mv = $&cascode_vds_mv"
.endc
.end
