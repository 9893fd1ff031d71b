# Comparisons in an ngspice control section

A trial deck of the logic bench decoded the trim code in its control section with `let code = (v(sign)>0.6 ? -1 : 1)*...`. ngspice printed "Error: ambiguous output redirect" and then "no such vector as code", and the code measure failed, while the transient itself had run.

In the ngspice control language `>` and `<` redirect the output of a command, even inside an expression. Comparisons must be written as `gt` and `lt`, as in benches/calibrate.sp. The logic bench now writes the logic lines with wrdata and decodes the code in benches/logic.py, which also fails the run on any line of the log that starts with "Error".
