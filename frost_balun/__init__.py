"""frost-balun measurement code and model."""
