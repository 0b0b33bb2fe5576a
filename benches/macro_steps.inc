* Step settings of the convert, kick and powerdown decks (runs/cpu/cycle_cost.md): trapezoidal
* steps at the default relative tolerance, charge, current and voltage tolerances ten times
* their defaults, and the KLU solver; each deck caps the step at 500 ps in its tran line.
* Against the default tolerances the first three halve the Newton iterations with the same
* figures, and KLU factors the matrix in a fifth to a third of the time at the same time points.
.option method=trap reltol=1e-3 chgtol=1e-13 abstol=1e-10 vntol=1e-5 klu
