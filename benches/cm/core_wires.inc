* Wire load estimates for the schematic core
* Each node side carries the drawn core's extracted capacitance to ground and to
* the other nodes, less the MIM bottom plates (about 4.7 fF a unit) that the
* schematic's capacitor model leaves out, averaged over the two sides and rounded.
* The coupling between the two sides of a node carries no common mode and is left out.
CW1P N1P 0 265f
CW1N N1N 0 265f
CW2P N2P 0 205f
CW2N N2N 0 205f
CW3P N3P 0 210f
CW3N N3N 0 210f

* Sense lines, which run the full width of every cell's row
CS1P S1P 0 100f
CS1N S1N 0 100f
CS2P S2P 0 35f
CS2N S2N 0 35f
CS3P S3P 0 40f
CS3N S3N 0 40f
