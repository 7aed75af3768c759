.subckt cell a out vss
M0 out a vss vss nmos w=2 l=0.15
.ends cell
