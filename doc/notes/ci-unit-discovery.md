# CI: the unit tests were not found

The first CI run stopped after 6 s: `python3 -m unittest discover -s tests -t .` raised "Start directory is not
importable", so no test ran and the run failed before sign-off.

The cause was a missing tests/__init__.py. With the top level set to the project's root, unittest imports the
tests as the package `tests`, and a folder without __init__.py is not one.

The fix is an empty tests/__init__.py; the same command then finds all the test modules.
