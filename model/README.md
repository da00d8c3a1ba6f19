# Pixel model

The Tcl package of the image-sensor model of the reference thesis will live here. It is not built yet, and it stands on `signoff/pending`.
