# Test cases

| file | content |
|---|---|
| garbled_ac.txt | written by make_cases.py: an ngspice wrdata sweep of the five ideal outputs, with one value replaced by nan and one row cut short; every reader must refuse it |
| make_layouts.py | writes the GDS cases of the layout rule check (one clean layout, an N+ area too far from its substrate tie, and one spacing violation each for Metal1, Metal2, a line over 10 um wide and TopMetal2); the tests write them into a temporary folder, so no GDS is kept here |
