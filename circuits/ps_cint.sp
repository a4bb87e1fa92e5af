* ps_cint: 40 pF integration capacitor
.subckt ps_cint top bot

* eight units of 5.00 pF, edge included at 1.5 fF/um2
xc1 top bot cap_cmim w=57.68u l=57.68u
xc2 top bot cap_cmim w=57.68u l=57.68u
xc3 top bot cap_cmim w=57.68u l=57.68u
xc4 top bot cap_cmim w=57.68u l=57.68u
xc5 top bot cap_cmim w=57.68u l=57.68u
xc6 top bot cap_cmim w=57.68u l=57.68u
xc7 top bot cap_cmim w=57.68u l=57.68u
xc8 top bot cap_cmim w=57.68u l=57.68u
.ends ps_cint
