"""bucsize: sizing of the uwb_driver blocks in IHP SG13G2."""
