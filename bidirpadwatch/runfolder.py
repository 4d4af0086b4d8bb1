# ==============================================================================
# runfolder.py   names of the files in a run folder
# ==============================================================================

MARKER = "manifest.json"
SIGNED = "bidirpadwatch.ibs"
UNSIGNED = "failed_replay.ibs"


def liberty_name(corner):
    return "bidirpadwatch_" + corner.kit_lib.removeprefix("sg13g2_io_")
