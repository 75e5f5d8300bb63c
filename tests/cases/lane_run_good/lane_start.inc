* VDDR loop start
.nodeset v(vddr)=0.9
