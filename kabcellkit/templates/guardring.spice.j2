* {{ name }}: {{ kind }}-tap ring on {{ net }}, a wire with no device
