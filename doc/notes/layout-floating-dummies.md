# Layout: shorted MIM dummies left floating nodes

The dummy units of the C0 banks first had their top and bottom plates shorted and nothing else. LVS dropped them
as intended, but the extracted netlist kept each one on a net of its own that touched only capacitors. A small
ngspice deck with such a node warned of a singular matrix, failed gmin and source stepping, and fell back to a
transient operating point, which the front-end testbenches would meet on every run.

Every dummy unit now joins VSS. Dummies above the bank units of a column share a metal 4 strap over their top
contacts, and metal 5 bars along the bottom and top rows of each bank reach the outer dummy column, whose strap
drops to the VSS track. The extracted netlist holds no floating dummy node.
