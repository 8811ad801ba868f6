# Small layout that is written

import os

import klayout.db as db

layout = db.Layout()
top = layout.create_cell(os.path.basename(os.environ["TMPDIR"]).replace("-", "_"))
top.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
layout.write(out)
print(f"wrote {out} with TMPDIR {os.environ['TMPDIR']}")
