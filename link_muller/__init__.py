"""link-muller: asynchronous standard cells (Muller C-elements) for IHP SG13G2."""
