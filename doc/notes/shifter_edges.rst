Shifter output edges
====================

Taking OUT from nb alone gave rise minus fall delays of up to 160 ps at a low
rail, because OUT falls only after the slow PMOS pulls nb up. A small NMOS on
INB starts the falling edge early. With that NMOS alone the falling edge came
one stage after the input and the rising edge two, so a 200 ps window shrank by
about 110 ps at VRAIL 0.90 V and left a runt. A PMOS on INB now starts the
rising edge early too. Where VDDQ (1.08 V) sits below VRAIL (1.32 V) that PMOS
leaks a little, and the cross-coupled pair still holds OUT low.
