# Schematics

The xschem schematics and the tile symbol will live here. None is built yet, and each stands on `signoff/pending`.
