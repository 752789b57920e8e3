"""Python model of the thermometer: core, charge, loop and noise from block simulations."""
