# ============================================================================
# command.py    One-line stop of a command on a bad input
# ============================================================================

import sys
import tomllib

STATUS = 2

# Errors of an input file as the standard library raises them. UnicodeDecodeError
# names no file, so the readers of the project's inputs replace bytes that are not
# UTF-8 and fail on the text instead. It stays here for the readers of other files.
FILE_ERRORS = (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError)


def stop(program, error):
    print(f"{program}: {' '.join(str(error).split())}", file=sys.stderr)
    return STATUS
