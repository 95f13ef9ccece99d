* rc_mirror: thick-oxide PMOS mirror from the vdd33 summing node into the ring's diode

.subckt rc_mirror isum iring vdd33
* 8/2 um at 12.5 uA is 1.6 uA/um, vsg 1.1 V and gm/gds near 700 (device tables, sg13_hv_pmos l 2 um),
* so the 1.5 V of drain difference between the halves moves the copy by about 1 %
* two fingers a side for the interdigitated layout
xdiode isum isum vdd33 vdd33 sg13_hv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=9.52u ps=17.36u
xout iring isum vdd33 vdd33 sg13_hv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=9.52u ps=17.36u
.ends rc_mirror
