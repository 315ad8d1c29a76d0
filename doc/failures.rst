Design failures
===============

Each entry records a design that did not work on the way, what caused it and how it was fixed.
