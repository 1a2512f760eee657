# Two gate strips on one via site

With Xp4 beside the tall Xn4, their gate strips both run to the n3 wire, 0.2 um
apart in height. Each strip placed its own via stack there, and the two via2
cuts abutted into one 0.4 um cut, which fails via2.1a_b in the kit's KLayout
deck.

Fix: strips that overlap on their way to a stage's input wire share one via
stack, since their met2 already joins them.
