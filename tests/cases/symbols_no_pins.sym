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
T {@symname} -55 -8 0 0 0.25 0.25 {}
