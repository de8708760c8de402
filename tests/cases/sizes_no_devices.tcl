dict create cell broken kit ihp-sg13g2 ports {D G VSS}
