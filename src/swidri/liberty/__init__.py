"""NLDM Liberty of the row cells and the three-state slices."""
