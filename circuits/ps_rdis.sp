* ps_rdis: 150 kohm discharge resistor
.subckt ps_rdis top bot sub

* four rhigh segments of 37.5 kohm
* They are 2 um wide for matching and a small voltage coefficient.
xr1 top n1 sub rhigh w=2u l=52.83u
xr2 n1 n2 sub rhigh w=2u l=52.83u
xr3 n2 n3 sub rhigh w=2u l=52.83u
xr4 n3 bot sub rhigh w=2u l=52.83u
.ends ps_rdis
