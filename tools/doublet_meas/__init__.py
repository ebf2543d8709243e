"""Measurement code shared by the kutra-doublet benches and make targets."""
