# Tail follower headroom

The base-line followers (QFp1/2, QFn1/2) have their collectors on vcc through a resistor, so that they stay under breakdown (see the note on the follower avalanche).
With rppd both in the collector and in the emitter sink, the collector drop is vblp times a resistor ratio, which does not follow the headroom: vcc - vb_dac is 1.33 V at slow and 1.96 V at fast.
The first cal runs (schematic) showed:
- 0.25 V of static base-collector forward bias at slow, which rose to 0.595 V 0.5 ns after enable, when every base of the fixed segment and of code 31 was charged through the followers;
- with a smaller collector resistor the forward bias fell, but the collector-emitter voltage at fast rose to 1.50 V.

The sum of the slow forward bias and the fast collector-emitter voltage was about 1.7 V for any rppd resistor pair, against 1.8 V for both limits together with nothing left for the enable step.
We made the sink an rhigh resistor (450 ohm at tt). Its spread and its negative slope cut the follower current to 1.45 mA at slow and raise it to 2.6 mA at fast, so the collector drop grows where the headroom grows.
With a 700 ohm rppd collector resistor the operating point gives 1.15 to 1.22 V collector-emitter and -0.30 to -0.49 V base-collector over the corners, and the short start-up runs at slow no longer show the follower among the worst devices.
