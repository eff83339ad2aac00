* a stand-in cell for the generator tests
.subckt kimo_share out nbr
.ends kimo_share
