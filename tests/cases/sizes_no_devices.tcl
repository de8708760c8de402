dict create cell broken kit ihp-sg13g2 ports {D G VSS} supplies VSS substrate VSS
