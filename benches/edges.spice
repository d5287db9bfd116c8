* Step control for the whole-circuit decks at ngspice's default tolerance. These sources drive only their own
* resistors. Each corner of their waveforms is a breakpoint, which keeps the time step at 0.25 ns or less
* through the first 20 ns of every clock cycle, where phasegen, the comparators and the logic switch, and
* across the enable edge, and restarts it 0.5 ns ahead of each clock edge. With longer steps across those
* edges Newton fails and the run stops with "timestep too small" (doc/failures.md).

vedges edges 0 pwl(
+ 0n 0 0.25n 1 0.5n 0 0.75n 1 1n 0 1.25n 1 1.5n 0 1.75n 1 2n 0 2.25n 1
+ 2.5n 0 2.75n 1 3n 0 3.25n 1 3.5n 0 3.75n 1 4n 0 4.25n 1 4.5n 0 4.75n 1
+ 5n 0 5.25n 1 5.5n 0 5.75n 1 6n 0 6.25n 1 6.5n 0 6.75n 1 7n 0 7.25n 1
+ 7.5n 0 7.75n 1 8n 0 8.25n 1 8.5n 0 8.75n 1 9n 0 9.25n 1 9.5n 0 9.75n 1
+ 10n 0 10.25n 1 10.5n 0 10.75n 1 11n 0 11.25n 1 11.5n 0 11.75n 1 12n 0 12.25n 1
+ 12.5n 0 12.75n 1 13n 0 13.25n 1 13.5n 0 13.75n 1 14n 0 14.25n 1 14.5n 0 14.75n 1
+ 15n 0 15.25n 1 15.5n 0 15.75n 1 16n 0 16.25n 1 16.5n 0 16.75n 1 17n 0 17.25n 1
+ 17.5n 0 17.75n 1 18n 0 18.25n 1 18.5n 0 18.75n 1 19n 0 19.25n 1 19.5n 0 19.75n 1
+ 20n 0 99.5n 0 100n 0
+ ) r=0
redges edges 0 1k

venedge enedge 0 pwl(
+ 0 0 268n 0 268.25n 1 268.5n 0 268.75n 1 269n 0 269.25n 1 269.5n 0 269.75n 1 270n 0
+ 270.25n 1 270.5n 0 270.75n 1 271n 0 271.25n 1 271.5n 0 271.75n 1 272n 0 272.25n 1 272.5n 0
+ 272.75n 1 273n 0 273.25n 1 273.5n 0 273.75n 1 274n 0 274.25n 1 274.5n 0 274.75n 1 275n 0
+ 275.25n 1 275.5n 0 275.75n 1 276n 0 276.25n 1 276.5n 0 276.75n 1 277n 0 277.25n 1 277.5n 0
+ 277.75n 1 278n 0 278.25n 1 278.5n 0 278.75n 1 279n 0 279.25n 1 279.5n 0 279.75n 1 280n 0
+ 280.25n 1 280.5n 0 280.75n 1 281n 0 281.25n 1 281.5n 0 281.75n 1 282n 0 282.25n 1 282.5n 0
+ 282.75n 1 283n 0 283.25n 1 283.5n 0 283.75n 1 284n 0 284.25n 1 284.5n 0 284.75n 1 285n 0
+ 285.25n 1 285.5n 0 285.75n 1 286n 0 286.25n 1 286.5n 0 286.75n 1 287n 0 287.25n 1 287.5n 0
+ 287.75n 1 288n 0 288.25n 1 288.5n 0 288.75n 1 289n 0 289.25n 1 289.5n 0 289.75n 1 290n 0
+ 290.25n 1 290.5n 0 290.75n 1 291n 0 291.25n 1 291.5n 0 291.75n 1 292n 0 292.25n 1 292.5n 0
+ 292.75n 1 293n 0 293.25n 1 293.5n 0 293.75n 1 294n 0 294.25n 1 294.5n 0 294.75n 1 295n 0
+ 295.25n 1 295.5n 0 295.75n 1 296n 0 296.25n 1 296.5n 0 296.75n 1 297n 0 297.25n 1 297.5n 0
+ 297.75n 1 298n 0 298.25n 1 298.5n 0 298.75n 1 299n 0 299.25n 1 299.5n 0 299.75n 1 300n 0
+ )
renedge enedge 0 1k
