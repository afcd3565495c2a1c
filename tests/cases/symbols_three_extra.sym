v {xschem version=3.4.7 file_version=1.2
* Three-pin symbol for the pin-order check
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=b dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=c dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=d dir=out}
