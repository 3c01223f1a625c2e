# DC analyses found states the chip does not reach

With both start-up detectors at zero current, DC solutions existed with the core off or parked at the release threshold. A DC temperature sweep in an earlier tempco bench hopped between them (outputs of 0 and 10 uA at neighbouring points, tt, schematic), and a DC version of the line bench found the core at 43% of nominal at ss, -40 C (schematic).

Fix: small off-state leakers hold X and Y low when nothing runs, so the start-up always kicks in DC too. The tempco and line benches now start every point with a transient from power-up, as the chip does, and only the stability bench relies on an operating point, with node sets on the start-up nodes.
