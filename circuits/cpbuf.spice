* lakcap pump and buffer

.subckt cpbuf up upb dn dnb p x bo cp_en i2 i1 i0 iref_cp buf_en ibias_buf vdd vss
xcp up upb dn dnb p cp_en i2 i1 i0 iref_cp vdd vss cp
xbuf x bo buf_en ibias_buf vdd vss cmbuf
.ends cpbuf
