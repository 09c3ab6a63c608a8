# Behavioural blocks

Each file here is the behavioural stand-in of the cell of the same name under cells/, with the
same ports in the same order (cells/README.md). They close the loop before the transistor cells
exist, and each transistor cell is swapped in one at a time against them. They are never listed
in signoff and never simulated as the product.
