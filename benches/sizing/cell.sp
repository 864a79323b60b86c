* included by the flavour decks, each of which defines the subcircuit finger

* x8 cell, ten fingers
.subckt cell a vgnd vnb vpb vpwr y
x0 a vgnd vnb vpb vpwr y finger
x1 a vgnd vnb vpb vpwr y finger
x2 a vgnd vnb vpb vpwr y finger
x3 a vgnd vnb vpb vpwr y finger
x4 a vgnd vnb vpb vpwr y finger
x5 a vgnd vnb vpb vpwr y finger
x6 a vgnd vnb vpb vpwr y finger
x7 a vgnd vnb vpb vpwr y finger
x8 a vgnd vnb vpb vpwr y finger
x9 a vgnd vnb vpb vpwr y finger
.ends
