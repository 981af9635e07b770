"""RACER's shared layout primitives (klayout.db), the kit's rule values they draw to, RACER's own layout
rules, and `racer layout`, which runs a cell's generator (cells/<cell>/layout.py)."""
