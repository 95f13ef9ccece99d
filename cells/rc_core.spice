* rc_core: transfer mirror and ring with its taps, the drawn leaf

.subckt rc_core isum tap n1 n2 n3 n4 n5 vring vdd33 vss
xmirror isum iring vdd33 rc_mirror
xring iring tap n1 n2 n3 n4 n5 vring vss rc_ring
.ends rc_core
