"""citrel measurement and trim code."""
