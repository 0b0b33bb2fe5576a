# bagra

Block designers working in this tree: read build/DESIGNERS.md first. It holds the deck rules, corners, the ngspice runner in bagra/spice.py, the CPU limits (two ngspice runs at a time each) and the style every file follows.
