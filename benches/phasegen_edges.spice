* Step windows of the phasegen deck,
* written by benches/edges.py (do not edit; run it instead). These sources drive only their own
* resistors, and each corner of their waveforms is a breakpoint.
* Run as python3 benches/edges.py. ngspice evaluates the PSP models at the last Newton iterate, also when it
* retries a failed time step, so a Newton iteration that wanders off across a logic edge is never recovered
* and the run stops with "timestep too small" (doc/failures.md). The windows put a breakpoint every 0.25 ns
* wherever the circuit switches: after each rising and each falling clock edge, across the enable edge and
* the switched supply's power-up, and across the power-on reset of the bias block. ngspice restarts the step
* at a tenth of the gap after each breakpoint, so Newton never starts a step of more than 0.25 ns there.

vedges edges 0 pwl(
+ 0 0 99.5n 0 99.75n 1 100n 0 100.25n 1 100.5n 0 100.75n 1 101n 0
+ 101.25n 1 101.5n 0 101.75n 1 102n 0 102.25n 1 102.5n 0 102.75n 1 103n 0
+ 103.25n 1 103.5n 0 103.75n 1 104n 0 104.25n 1 104.5n 0 104.75n 1 105n 0
+ 105.25n 1 105.5n 0 105.75n 1 106n 0 106.25n 1 106.5n 0 106.75n 1 107n 0
+ 107.25n 1 107.5n 0 107.75n 1 108n 0 108.25n 1 108.5n 0 108.75n 1 109n 0
+ 109.25n 1 109.5n 0 109.75n 1 110n 0 110.25n 1 110.5n 0 110.75n 1 111n 0
+ 111.25n 1 111.5n 0 111.75n 1 112n 0 112.25n 1 112.5n 0 112.75n 1 113n 0
+ 113.25n 1 113.5n 0 113.75n 1 114n 0 114.25n 1 114.5n 0 114.75n 1 115n 0
+ 115.25n 1 115.5n 0 115.75n 1 116n 0 116.25n 1 116.5n 0 116.75n 1 117n 0
+ 117.25n 1 117.5n 0 117.75n 1 118n 0 118.25n 1 118.5n 0 118.75n 1 119n 0
+ 119.25n 1 119.5n 0 {99.5n+50n+0n} 0 {99.5n+50n+0.25n} 1 {99.5n+50n+0.5n} 0 {99.5n+50n+0.75n} 1 {99.5n+50n+1n} 0 {99.5n+50n+1.25n} 1
+ {99.5n+50n+1.5n} 0 {99.5n+50n+1.75n} 1 {99.5n+50n+2n} 0 {99.5n+50n+2.25n} 1 {99.5n+50n+2.5n} 0 {99.5n+50n+2.75n} 1 {99.5n+50n+3n} 0 {99.5n+50n+3.25n} 1
+ {99.5n+50n+3.5n} 0 {99.5n+50n+3.75n} 1 {99.5n+50n+4n} 0 {99.5n+50n+4.25n} 1 {99.5n+50n+4.5n} 0 {99.5n+50n+4.75n} 1 {99.5n+50n+5n} 0 {99.5n+50n+5.25n} 1
+ {99.5n+50n+5.5n} 0 {99.5n+50n+5.75n} 1 {99.5n+50n+6n} 0 {99.5n+50n+6.25n} 1 {99.5n+50n+6.5n} 0 {99.5n+50n+6.75n} 1 {99.5n+50n+7n} 0 {99.5n+50n+7.25n} 1
+ {99.5n+50n+7.5n} 0 {99.5n+50n+7.75n} 1 {99.5n+50n+8n} 0 {99.5n+50n+8.25n} 1 {99.5n+50n+8.5n} 0 {99.5n+50n+8.75n} 1 {99.5n+50n+9n} 0 {99.5n+50n+9.25n} 1
+ {99.5n+50n+9.5n} 0 {99.5n+50n+9.75n} 1 {99.5n+50n+10n} 0 199.5n 0
+ ) r=99.5n
redges edges 0 1k

vwake wake 0 pwl(
+ 0 0 248n 0 248.25n 1 248.5n 0 248.75n 1 249n 0 249.25n 1 249.5n 0
+ 249.75n 1 250n 0 250.25n 1 250.5n 0 250.75n 1 251n 0 251.25n 1 251.5n 0
+ 251.75n 1 252n 0 252.25n 1 252.5n 0 252.75n 1 253n 0 253.25n 1 253.5n 0
+ 253.75n 1 254n 0 254.25n 1 254.5n 0 254.75n 1 255n 0 255.25n 1 255.5n 0
+ 255.75n 1 256n 0 256.25n 1 256.5n 0 256.75n 1 257n 0 257.25n 1 257.5n 0
+ 257.75n 1 258n 0 258.25n 1 258.5n 0 258.75n 1 259n 0 259.25n 1 259.5n 0
+ 259.75n 1 260n 0 260.25n 1 260.5n 0 260.75n 1 261n 0 261.25n 1 261.5n 0
+ 261.75n 1 262n 0 262.25n 1 262.5n 0 262.75n 1 263n 0 263.25n 1 263.5n 0
+ 263.75n 1 264n 0 264.25n 1 264.5n 0 264.75n 1 265n 0 265.25n 1 265.5n 0
+ 265.75n 1 266n 0 266.25n 1 266.5n 0 266.75n 1 267n 0 267.25n 1 267.5n 0
+ 267.75n 1 268n 0 268.25n 1 268.5n 0 268.75n 1 269n 0 269.25n 1 269.5n 0
+ 269.75n 1 270n 0 270.25n 1 270.5n 0 270.75n 1 271n 0 271.25n 1 271.5n 0
+ 271.75n 1 272n 0 272.25n 1 272.5n 0 272.75n 1 273n 0 273.25n 1 273.5n 0
+ 273.75n 1 274n 0 274.25n 1 274.5n 0 274.75n 1 275n 0 275.25n 1 275.5n 0
+ 275.75n 1 276n 0 276.25n 1 276.5n 0 276.75n 1 277n 0 277.25n 1 277.5n 0
+ 277.75n 1 278n 0 278.25n 1 278.5n 0 278.75n 1 279n 0 279.25n 1 279.5n 0
+ 279.75n 1 280n 0 280.25n 1 280.5n 0 280.75n 1 281n 0 281.25n 1 281.5n 0
+ 281.75n 1 282n 0 282.25n 1 282.5n 0 282.75n 1 283n 0 283.25n 1 283.5n 0
+ 283.75n 1 284n 0 284.25n 1 284.5n 0 284.75n 1 285n 0 285.25n 1 285.5n 0
+ 285.75n 1 286n 0 286.25n 1 286.5n 0 286.75n 1 287n 0 287.25n 1 287.5n 0
+ 287.75n 1 288n 0 288.25n 1 288.5n 0 288.75n 1 289n 0 289.25n 1 289.5n 0
+ 289.75n 1 290n 0 290.25n 1 290.5n 0 290.75n 1 291n 0 291.25n 1 291.5n 0
+ 291.75n 1 292n 0 292.25n 1 292.5n 0 292.75n 1 293n 0 293.25n 1 293.5n 0
+ 293.75n 1 294n 0 294.25n 1 294.5n 0 294.75n 1 295n 0 295.25n 1 295.5n 0
+ 295.75n 1 296n 0 296.25n 1 296.5n 0 296.75n 1 297n 0 297.25n 1 297.5n 0
+ 297.75n 1 298n 0 298.25n 1 298.5n 0 298.75n 1 299n 0 299.25n 1 299.5n 0
+ 299.75n 1 300n 0 1243n 0 1243.25n 1 1243.5n 0 1243.75n 1 1244n 0 1244.25n 1
+ 1244.5n 0 1244.75n 1 1245n 0 1245.25n 1 1245.5n 0 1245.75n 1 1246n 0 1246.25n 1
+ 1246.5n 0 1246.75n 1 1247n 0 1247.25n 1 1247.5n 0 1247.75n 1 1248n 0 1248.25n 1
+ 1248.5n 0 1248.75n 1 1249n 0 1249.25n 1 1249.5n 0 1249.75n 1 1250n 0 1250.25n 1
+ 1250.5n 0 1250.75n 1 1251n 0 1251.25n 1 1251.5n 0 1251.75n 1 1252n 0 1252.25n 1
+ 1252.5n 0 1252.75n 1 1253n 0 1253.25n 1 1253.5n 0 1253.75n 1 1254n 0 1254.25n 1
+ 1254.5n 0 1254.75n 1 1255n 0 1255.25n 1 1255.5n 0 1255.75n 1 1256n 0 1256.25n 1
+ 1256.5n 0 1256.75n 1 1257n 0 1257.25n 1 1257.5n 0 1257.75n 1 1258n 0 1258.25n 1
+ 1258.5n 0 1258.75n 1 1259n 0 1259.25n 1 1259.5n 0 1259.75n 1 1260n 0
+ )
rwake wake 0 1k
