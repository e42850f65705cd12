"""Stand-in for tdc.waves.Waves built from arrays in memory."""


class FakeWaves:
    def __init__(self, time, columns):
        self.time = time
        self._columns = columns

    def __getitem__(self, name):
        return self._columns[name]
