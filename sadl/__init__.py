"""Layout primitives for IHP SG13G2, drawn with klayout.db on the kit's SG13_dev PCells."""
