* en for the benches that start the macro once: rises at 1 ns with a 0.1 ns edge, so that the controller starts cleared
ien 0 en pwl(0 0 1n 0 1.1n {vdd / 50})
