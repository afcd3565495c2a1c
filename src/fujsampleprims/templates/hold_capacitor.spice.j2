* {{ name }}: cap_mim_m3_1 hold capacitor, top plate first
.subckt {{ name }} top bottom
xcap top bottom {{ mim }} w={{ fmt(w) }} l={{ fmt(l) }}
.ends {{ name }}
