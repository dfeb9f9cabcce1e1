* X line that names no subcircuit (fails as garbled)
xn_eq m=2
