* rc_core: transfer mirror and ring, the drawn leaf

.subckt rc_core isum n1 n2 n3 n4 n5 vdd vdd33 vss
xmirror isum iring vdd33 rc_mirror
xring iring n1 n2 n3 n4 n5 vdd vss rc_ring
.ends rc_core
