# Small layout written after a lost PCell module

import sys

import klayout.db as db

# print what the kit's PCell library printed when another run removed its module, then go on
print("Traceback (most recent call last):", file=sys.stderr)
print("FileNotFoundError: [Errno 2] No such file or directory: '/tmp/ntap1_code_pre.py'", file=sys.stderr)

layout = db.Layout()
top = layout.create_cell("lost_module")
top.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
layout.write(out)
