# Edge detector testbench: comparisons in the control section

The first testbench compared vectors with `>` and `<` in let and if statements. In the ngspice control language these are output and input redirection, so `let up = q > vh` wrote the vector to a file named vh and every comparison was true. The guard sweep then found no flip.

Every comparison in the control sections now uses gt, lt, ge, le, eq and ne.
