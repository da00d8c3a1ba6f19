# Deliberate-bug patches

Each patch here is applied by a test or a signoff fault to a copy of the project, and its first lines say that it is a deliberate test bug.
