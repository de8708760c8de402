* a file for the bench runner to include after the cell
.param included = 1
