* LINES BEYOND THE TILE
* Each further word puts its share of the tile's extracted wire and one search-device gate on
* the line. The gates are one device of one 0.15 um finger per word.
.subckt search_load line vss words=14 cword=1f
CWIRE line vss {cword*words}
XGATE vss line vss vss sg13_lv_nmos w={0.15u*words} l=0.13u ng={words} m=1
.ends
