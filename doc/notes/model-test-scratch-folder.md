# Model unit test run alone removed the model folder

`tclsh tests/unit/model.test`, run from the project's root, deleted every file in model/. Run alone, tcltest takes the working folder as its temporary directory, and the test kept its runs in a folder named model there and removed it at the end. Under tests/unit/all.tcl the temporary directory is a scratch folder, so the suite never showed it.

The runs now go to a folder named model_runs, which no source folder shares.
