* A model file with no subcircuit
.model nmos_test nmos level=1
