* A short wire to the next gate: 2 fF at the pin, 500 ohm, 3 fF at the far end
c1 out 0 2f
r1 out far 500
c2 far 0 3f
