"""cairn-thermo temperature sensor: VPTAT to temperature conversion."""
