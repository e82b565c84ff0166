class LibertyError(Exception):
    pass
