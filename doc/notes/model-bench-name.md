# model: bench script that hid the model package

## What failed

The model bench, first written as `benches/model.py`, stopped at its first import with a circular import of `model`. The pytest run failed the same way once a test had put `benches/` on the path before the project root.

## Cause

Python puts the folder of the script it runs first on its path, so `import model` found the bench itself and not the package `model/`. Tests of the loop bench add `benches/` to the front of the path as well, so the clash depended on the order in which the tests ran.

## Fix

The script is `benches/model_bench.py`. The bench keeps its name `model` in the sign-off configuration, where only the command names the file.
