# Report

No generated part.
