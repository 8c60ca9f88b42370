* resistor with no subcircuit around it
Rstray a b 50
