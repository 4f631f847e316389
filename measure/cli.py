import sys


def run(parser, argv=None):
    """Parse, run the chosen command, and turn a bad or missing input into exit code 2."""
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (OSError, ValueError, KeyError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"{parser.prog.split()[-1]} {arguments.command}: {message}", file=sys.stderr)
        return 2
    return 0
