# Measures on simulation results
