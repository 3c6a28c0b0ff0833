Layout rules met on the way
===========================

The first drawing of the core failed the kit's DRC deck on a few rules, each
fixed in the layout script rather than by a waiver.

==========================  ==============================================  ==============================================
Rule                        Cause                                           Fix
==========================  ==============================================  ==============================================
NBL.a                       the ntap1 PCell draws a buried-layer ring       ties drawn as Activ, contacts and Metal1
Act.c, Gat.b, Gat.d, Gat.f  under 0.3 um the PCell draws a dogbone with     the gate contact and the drain tap follow the
                            its gate shifted by 30 nm                       PCell's own geometry for narrow devices
M1.d, M4.d, M3.d            small pads and short tracks                     pads of at least 0.09 um² (Metal1) and
                                                                            0.144 um² (upper metals), tracks at least
                                                                            0.8 um long
V3.b, V2.a                  via arrays at 0.21 um, and gate vias of two     0.23 um via spacing; every gate via on one
                            widths side by side                             column position
==========================  ==============================================  ==============================================

The wide supply rails (0.6 um, Metal1) keep 0.5 um from every other shape by
construction, above the 0.22 um that wide lines need.
