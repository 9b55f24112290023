* icell_dummy: row-end dummy of the matrix, every device terminal on vss
.subckt icell_dummy vss
.ends icell_dummy
