# Pixel cells

The comparator, pixel, column bias and 2x2 tile layouts will be assembled here from the primitives. None is built yet, and each stands on `signoff/pending`.
