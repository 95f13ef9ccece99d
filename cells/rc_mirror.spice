* rc_mirror: thick-oxide PMOS mirror from the vdd33 summing node into the ring's diode

.subckt rc_mirror isum iring vdd33
* two fingers a side for the interdigitated layout; l=2u keeps vds error low across 0.6 to 1 V of drain difference
xdiode isum isum vdd33 vdd33 sg13_hv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=9.52u ps=17.36u
xout iring isum vdd33 vdd33 sg13_hv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=9.52u ps=17.36u
.ends rc_mirror
