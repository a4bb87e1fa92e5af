* ps_ctest: 30 pF test capacitor
.subckt ps_ctest top bot

* six units of ps_cint's 5.00 pF, so the test ratio tracks the process
xc1 top bot cap_cmim w=57.68u l=57.68u
xc2 top bot cap_cmim w=57.68u l=57.68u
xc3 top bot cap_cmim w=57.68u l=57.68u
xc4 top bot cap_cmim w=57.68u l=57.68u
xc5 top bot cap_cmim w=57.68u l=57.68u
xc6 top bot cap_cmim w=57.68u l=57.68u
.ends ps_ctest
