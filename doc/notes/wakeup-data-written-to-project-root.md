# Wake-up bench wrote its data into the project root

## Seen

After the first run of the wake-up bench through the sign-off tool, settled.txt lay in the project root, and the bench could not find its own data in its run folder.

## Cause

The sign-off tool starts a command bench in the project root, and ngspice writes wrdata files relative to its working folder.

## Fix

The bench changes to its run folder before it starts ngspice, so the data and logs stay with the run.
