LRX offset: output offset at dp/dn with no light
.include benches/lrx_chain.inc

.control
op
let vos = 1000 * (v(dp) - v(dn))
let level = (v(dp) + v(dn)) / 2
let front = 1000 * (v(xdut.xlrx.outp) - v(xdut.xlrx.outn))
echo "vos_mv = $&vos"
echo "out_level_v = $&level"
echo "front_vos_mv = $&front"
.endc
.end
