* rails: extraction keeps no wire resistance, so the drawn rails' 31 mohm a side
* (current-weighted, high-r sheet values) stands in series with each coil end
.param rrail=0.031
