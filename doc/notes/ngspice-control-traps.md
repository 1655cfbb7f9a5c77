# ngspice control traps met in the logic benches

Two faults of the control language cost a run each.

A `>` inside `let` is read as an output redirection, so `let last = (a gt b) ? a : b` must use `gt`, `lt`, `eq` and `ne` for comparisons.

A vector made with `compose` shadows a node of the same name, so `compose flag values ...` made `v(flag)` read the vector and the measure at a sample time fell outside its interval. The expected values are now named `expect_flag` and so on.
