# Bias start-up sense

The first start-up sensed the core with one NMOS on vbn. The kick device drives vbn itself, so the sense turned the kick off with vbn near 0.63 V while vcn was still low and vcp still at vdd. The cascodes of the core stayed off, and after a 1 us vdd ramp the current took 20 us to reach its band at tt (bias_startup, first cut).

The sense is now a cascoded stack gated by vcn and vbn (XMS7, XMS8), which conducts only once the cascode biases run. The kick then holds until the core carries current, and bias_startup settles in 1.1 us to 2.3 us at every corner. The NMOS cascode bias is fed by an uncascoded PMOS copy (XMP3), so vcn comes up from the kick alone and the four bias lines cannot lock each other off.

That settling figure belongs to the revision of this change. By revision 946cbae the block deck no longer started at slow, which the third kick of the note on the start-up on vcn corrects.
