# Folder of the flow's configuration

## What was seen

The first runs of the stock flow stopped before synthesis with `No rule to make target
'/opt/orfs/flow/platforms/rtl/dll_synchroniser.sv'` and, after a rename, with the same message for
`/opt/orfs/flow/platforms/asap7/dll_logic.sdc`.

## Cause

`flow/config.mk` found its own folder from the last file of `MAKEFILE_LIST`, in a variable set with `?=`.
Make expands such a variable only where it is used, after the flow has read the platform's own
`config.mk`, so the last file was the platform's and every source and SDC path pointed into the flow's
platform folder.

## Fix

`flow/config.mk` takes its folder from `DESIGN_CONFIG`, which the flow script passes as an absolute path,
with `:=` so that it is expanded at once. The run then found every source and the SDC.
