* Step windows of the whole-circuit decks,
* written by benches/edges.py (do not edit; run it instead). These sources drive only their own
* resistors, and each corner of their waveforms is a breakpoint.
* Run as python3 benches/edges.py. ngspice evaluates the PSP models at the last Newton iterate, also when it
* retries a failed time step, so a Newton iteration that wanders off across a logic edge is never recovered
* and the run stops with "timestep too small" (doc/failures.md). The windows put a breakpoint every 0.25 ns
* wherever the circuit switches: after each rising and each falling clock edge, across the enable edge and
* the switched supply's power-up, and across the power-on reset of the bias block. ngspice restarts the step
* at a tenth of the gap after each breakpoint, so Newton never starts a step of more than 0.25 ns there.

vedges edges 0 pwl(
+ 0n 0 0.25n 1 0.5n 0 0.75n 1 1n 0 1.25n 1 1.5n 0 1.75n 1
+ 2n 0 2.25n 1 2.5n 0 2.75n 1 3n 0 3.25n 1 3.5n 0 3.75n 1
+ 4n 0 4.25n 1 4.5n 0 4.75n 1 5n 0 5.25n 1 5.5n 0 5.75n 1
+ 6n 0 6.25n 1 6.5n 0 6.75n 1 7n 0 7.25n 1 7.5n 0 7.75n 1
+ 8n 0 8.25n 1 8.5n 0 8.75n 1 9n 0 9.25n 1 9.5n 0 9.75n 1
+ 10n 0 10.25n 1 10.5n 0 10.75n 1 11n 0 11.25n 1 11.5n 0 11.75n 1
+ 12n 0 12.25n 1 12.5n 0 12.75n 1 13n 0 13.25n 1 13.5n 0 13.75n 1
+ 14n 0 14.25n 1 14.5n 0 14.75n 1 15n 0 15.25n 1 15.5n 0 15.75n 1
+ 16n 0 16.25n 1 16.5n 0 16.75n 1 17n 0 17.25n 1 17.5n 0 17.75n 1
+ 18n 0 18.25n 1 18.5n 0 18.75n 1 19n 0 19.25n 1 19.5n 0 19.75n 1
+ 20n 0 {duty*100n+0n} 0 {duty*100n+0.25n} 1 {duty*100n+0.5n} 0 {duty*100n+0.75n} 1 {duty*100n+1n} 0 {duty*100n+1.25n} 1 {duty*100n+1.5n} 0
+ {duty*100n+1.75n} 1 {duty*100n+2n} 0 {duty*100n+2.25n} 1 {duty*100n+2.5n} 0 {duty*100n+2.75n} 1 {duty*100n+3n} 0 {duty*100n+3.25n} 1 {duty*100n+3.5n} 0
+ {duty*100n+3.75n} 1 {duty*100n+4n} 0 {duty*100n+4.25n} 1 {duty*100n+4.5n} 0 {duty*100n+4.75n} 1 {duty*100n+5n} 0 {duty*100n+5.25n} 1 {duty*100n+5.5n} 0
+ {duty*100n+5.75n} 1 {duty*100n+6n} 0 {duty*100n+6.25n} 1 {duty*100n+6.5n} 0 {duty*100n+6.75n} 1 {duty*100n+7n} 0 {duty*100n+7.25n} 1 {duty*100n+7.5n} 0
+ {duty*100n+7.75n} 1 {duty*100n+8n} 0 {duty*100n+8.25n} 1 {duty*100n+8.5n} 0 {duty*100n+8.75n} 1 {duty*100n+9n} 0 {duty*100n+9.25n} 1 {duty*100n+9.5n} 0
+ {duty*100n+9.75n} 1 {duty*100n+10n} 0 100n 0
+ ) r=0n
redges edges 0 1k

vwake wake 0 pwl(
+ 0 0 268n 0 268.25n 1 268.5n 0 268.75n 1 269n 0 269.25n 1 269.5n 0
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
+ 299.75n 1 300n 0 300.25n 1 300.5n 0 300.75n 1 301n 0 301.25n 1 301.5n 0
+ 301.75n 1 302n 0 302.25n 1 302.5n 0 302.75n 1 303n 0 303.25n 1 303.5n 0
+ 303.75n 1 304n 0 304.25n 1 304.5n 0 304.75n 1 305n 0 305.25n 1 305.5n 0
+ 305.75n 1 306n 0 306.25n 1 306.5n 0 306.75n 1 307n 0 307.25n 1 307.5n 0
+ 307.75n 1 308n 0 308.25n 1 308.5n 0 308.75n 1 309n 0 309.25n 1 309.5n 0
+ 309.75n 1 310n 0 310.25n 1 310.5n 0 310.75n 1 311n 0 311.25n 1 311.5n 0
+ 311.75n 1 312n 0 312.25n 1 312.5n 0 312.75n 1 313n 0 313.25n 1 313.5n 0
+ 313.75n 1 314n 0 314.25n 1 314.5n 0 314.75n 1 315n 0 315.25n 1 315.5n 0
+ 315.75n 1 316n 0 316.25n 1 316.5n 0 316.75n 1 317n 0 317.25n 1 317.5n 0
+ 317.75n 1 318n 0 318.25n 1 318.5n 0 318.75n 1 319n 0 319.25n 1 319.5n 0
+ 319.75n 1 320n 0 600n 0 600.25n 1 600.5n 0 600.75n 1 601n 0 601.25n 1
+ 601.5n 0 601.75n 1 602n 0 602.25n 1 602.5n 0 602.75n 1 603n 0 603.25n 1
+ 603.5n 0 603.75n 1 604n 0 604.25n 1 604.5n 0 604.75n 1 605n 0 605.25n 1
+ 605.5n 0 605.75n 1 606n 0 606.25n 1 606.5n 0 606.75n 1 607n 0 607.25n 1
+ 607.5n 0 607.75n 1 608n 0 608.25n 1 608.5n 0 608.75n 1 609n 0 609.25n 1
+ 609.5n 0 609.75n 1 610n 0 610.25n 1 610.5n 0 610.75n 1 611n 0 611.25n 1
+ 611.5n 0 611.75n 1 612n 0 612.25n 1 612.5n 0 612.75n 1 613n 0 613.25n 1
+ 613.5n 0 613.75n 1 614n 0 614.25n 1 614.5n 0 614.75n 1 615n 0 615.25n 1
+ 615.5n 0 615.75n 1 616n 0 616.25n 1 616.5n 0 616.75n 1 617n 0 617.25n 1
+ 617.5n 0 617.75n 1 618n 0 618.25n 1 618.5n 0 618.75n 1 619n 0 619.25n 1
+ 619.5n 0 619.75n 1 620n 0 620.25n 1 620.5n 0 620.75n 1 621n 0 621.25n 1
+ 621.5n 0 621.75n 1 622n 0 622.25n 1 622.5n 0 622.75n 1 623n 0 623.25n 1
+ 623.5n 0 623.75n 1 624n 0 624.25n 1 624.5n 0 624.75n 1 625n 0 625.25n 1
+ 625.5n 0 625.75n 1 626n 0 626.25n 1 626.5n 0 626.75n 1 627n 0 627.25n 1
+ 627.5n 0 627.75n 1 628n 0 628.25n 1 628.5n 0 628.75n 1 629n 0 629.25n 1
+ 629.5n 0 629.75n 1 630n 0 630.25n 1 630.5n 0 630.75n 1 631n 0 631.25n 1
+ 631.5n 0 631.75n 1 632n 0 632.25n 1 632.5n 0 632.75n 1 633n 0 633.25n 1
+ 633.5n 0 633.75n 1 634n 0 634.25n 1 634.5n 0 634.75n 1 635n 0 635.25n 1
+ 635.5n 0 635.75n 1 636n 0 636.25n 1 636.5n 0 636.75n 1 637n 0 637.25n 1
+ 637.5n 0 637.75n 1 638n 0 638.25n 1 638.5n 0 638.75n 1 639n 0 639.25n 1
+ 639.5n 0 639.75n 1 640n 0 640.25n 1 640.5n 0 640.75n 1 641n 0 641.25n 1
+ 641.5n 0 641.75n 1 642n 0 642.25n 1 642.5n 0 642.75n 1 643n 0 643.25n 1
+ 643.5n 0 643.75n 1 644n 0 644.25n 1 644.5n 0 644.75n 1 645n 0 645.25n 1
+ 645.5n 0 645.75n 1 646n 0 646.25n 1 646.5n 0 646.75n 1 647n 0 647.25n 1
+ 647.5n 0 647.75n 1 648n 0 648.25n 1 648.5n 0 648.75n 1 649n 0 649.25n 1
+ 649.5n 0 649.75n 1 650n 0 650.25n 1 650.5n 0 650.75n 1 651n 0 651.25n 1
+ 651.5n 0 651.75n 1 652n 0 652.25n 1 652.5n 0 652.75n 1 653n 0 653.25n 1
+ 653.5n 0 653.75n 1 654n 0 654.25n 1 654.5n 0 654.75n 1 655n 0 655.25n 1
+ 655.5n 0 655.75n 1 656n 0 656.25n 1 656.5n 0 656.75n 1 657n 0 657.25n 1
+ 657.5n 0 657.75n 1 658n 0 658.25n 1 658.5n 0 658.75n 1 659n 0 659.25n 1
+ 659.5n 0 659.75n 1 660n 0 660.25n 1 660.5n 0 660.75n 1 661n 0 661.25n 1
+ 661.5n 0 661.75n 1 662n 0 662.25n 1 662.5n 0 662.75n 1 663n 0 663.25n 1
+ 663.5n 0 663.75n 1 664n 0 664.25n 1 664.5n 0 664.75n 1 665n 0 665.25n 1
+ 665.5n 0 665.75n 1 666n 0 666.25n 1 666.5n 0 666.75n 1 667n 0 667.25n 1
+ 667.5n 0 667.75n 1 668n 0 668.25n 1 668.5n 0 668.75n 1 669n 0 669.25n 1
+ 669.5n 0 669.75n 1 670n 0 670.25n 1 670.5n 0 670.75n 1 671n 0 671.25n 1
+ 671.5n 0 671.75n 1 672n 0 672.25n 1 672.5n 0 672.75n 1 673n 0 673.25n 1
+ 673.5n 0 673.75n 1 674n 0 674.25n 1 674.5n 0 674.75n 1 675n 0 675.25n 1
+ 675.5n 0 675.75n 1 676n 0 676.25n 1 676.5n 0 676.75n 1 677n 0 677.25n 1
+ 677.5n 0 677.75n 1 678n 0 678.25n 1 678.5n 0 678.75n 1 679n 0 679.25n 1
+ 679.5n 0 679.75n 1 680n 0 680.25n 1 680.5n 0 680.75n 1 681n 0 681.25n 1
+ 681.5n 0 681.75n 1 682n 0 682.25n 1 682.5n 0 682.75n 1 683n 0 683.25n 1
+ 683.5n 0 683.75n 1 684n 0 684.25n 1 684.5n 0 684.75n 1 685n 0 685.25n 1
+ 685.5n 0 685.75n 1 686n 0 686.25n 1 686.5n 0 686.75n 1 687n 0 687.25n 1
+ 687.5n 0 687.75n 1 688n 0 688.25n 1 688.5n 0 688.75n 1 689n 0 689.25n 1
+ 689.5n 0 689.75n 1 690n 0 690.25n 1 690.5n 0 690.75n 1 691n 0 691.25n 1
+ 691.5n 0 691.75n 1 692n 0 692.25n 1 692.5n 0 692.75n 1 693n 0 693.25n 1
+ 693.5n 0 693.75n 1 694n 0 694.25n 1 694.5n 0 694.75n 1 695n 0 695.25n 1
+ 695.5n 0 695.75n 1 696n 0 696.25n 1 696.5n 0 696.75n 1 697n 0 697.25n 1
+ 697.5n 0 697.75n 1 698n 0 698.25n 1 698.5n 0 698.75n 1 699n 0 699.25n 1
+ 699.5n 0 699.75n 1 700n 0 700.25n 1 700.5n 0 700.75n 1 701n 0 701.25n 1
+ 701.5n 0 701.75n 1 702n 0 702.25n 1 702.5n 0 702.75n 1 703n 0 703.25n 1
+ 703.5n 0 703.75n 1 704n 0 704.25n 1 704.5n 0 704.75n 1 705n 0 705.25n 1
+ 705.5n 0 705.75n 1 706n 0 706.25n 1 706.5n 0 706.75n 1 707n 0 707.25n 1
+ 707.5n 0 707.75n 1 708n 0 708.25n 1 708.5n 0 708.75n 1 709n 0 709.25n 1
+ 709.5n 0 709.75n 1 710n 0 710.25n 1 710.5n 0 710.75n 1 711n 0 711.25n 1
+ 711.5n 0 711.75n 1 712n 0 712.25n 1 712.5n 0 712.75n 1 713n 0 713.25n 1
+ 713.5n 0 713.75n 1 714n 0 714.25n 1 714.5n 0 714.75n 1 715n 0 715.25n 1
+ 715.5n 0 715.75n 1 716n 0 716.25n 1 716.5n 0 716.75n 1 717n 0 717.25n 1
+ 717.5n 0 717.75n 1 718n 0 718.25n 1 718.5n 0 718.75n 1 719n 0 719.25n 1
+ 719.5n 0 719.75n 1 720n 0 720.25n 1 720.5n 0 720.75n 1 721n 0 721.25n 1
+ 721.5n 0 721.75n 1 722n 0 722.25n 1 722.5n 0 722.75n 1 723n 0 723.25n 1
+ 723.5n 0 723.75n 1 724n 0 724.25n 1 724.5n 0 724.75n 1 725n 0 725.25n 1
+ 725.5n 0 725.75n 1 726n 0 726.25n 1 726.5n 0 726.75n 1 727n 0 727.25n 1
+ 727.5n 0 727.75n 1 728n 0 728.25n 1 728.5n 0 728.75n 1 729n 0 729.25n 1
+ 729.5n 0 729.75n 1 730n 0 730.25n 1 730.5n 0 730.75n 1 731n 0 731.25n 1
+ 731.5n 0 731.75n 1 732n 0 732.25n 1 732.5n 0 732.75n 1 733n 0 733.25n 1
+ 733.5n 0 733.75n 1 734n 0 734.25n 1 734.5n 0 734.75n 1 735n 0 735.25n 1
+ 735.5n 0 735.75n 1 736n 0 736.25n 1 736.5n 0 736.75n 1 737n 0 737.25n 1
+ 737.5n 0 737.75n 1 738n 0 738.25n 1 738.5n 0 738.75n 1 739n 0 739.25n 1
+ 739.5n 0 739.75n 1 740n 0 740.25n 1 740.5n 0 740.75n 1 741n 0 741.25n 1
+ 741.5n 0 741.75n 1 742n 0 742.25n 1 742.5n 0 742.75n 1 743n 0 743.25n 1
+ 743.5n 0 743.75n 1 744n 0 744.25n 1 744.5n 0 744.75n 1 745n 0 745.25n 1
+ 745.5n 0 745.75n 1 746n 0 746.25n 1 746.5n 0 746.75n 1 747n 0 747.25n 1
+ 747.5n 0 747.75n 1 748n 0 748.25n 1 748.5n 0 748.75n 1 749n 0 749.25n 1
+ 749.5n 0 749.75n 1 750n 0 750.25n 1 750.5n 0 750.75n 1 751n 0 751.25n 1
+ 751.5n 0 751.75n 1 752n 0 752.25n 1 752.5n 0 752.75n 1 753n 0 753.25n 1
+ 753.5n 0 753.75n 1 754n 0 754.25n 1 754.5n 0 754.75n 1 755n 0 755.25n 1
+ 755.5n 0 755.75n 1 756n 0 756.25n 1 756.5n 0 756.75n 1 757n 0 757.25n 1
+ 757.5n 0 757.75n 1 758n 0 758.25n 1 758.5n 0 758.75n 1 759n 0 759.25n 1
+ 759.5n 0 759.75n 1 760n 0 760.25n 1 760.5n 0 760.75n 1 761n 0 761.25n 1
+ 761.5n 0 761.75n 1 762n 0 762.25n 1 762.5n 0 762.75n 1 763n 0 763.25n 1
+ 763.5n 0 763.75n 1 764n 0 764.25n 1 764.5n 0 764.75n 1 765n 0 765.25n 1
+ 765.5n 0 765.75n 1 766n 0 766.25n 1 766.5n 0 766.75n 1 767n 0 767.25n 1
+ 767.5n 0 767.75n 1 768n 0 768.25n 1 768.5n 0 768.75n 1 769n 0 769.25n 1
+ 769.5n 0 769.75n 1 770n 0 770.25n 1 770.5n 0 770.75n 1 771n 0 771.25n 1
+ 771.5n 0 771.75n 1 772n 0 772.25n 1 772.5n 0 772.75n 1 773n 0 773.25n 1
+ 773.5n 0 773.75n 1 774n 0 774.25n 1 774.5n 0 774.75n 1 775n 0 775.25n 1
+ 775.5n 0 775.75n 1 776n 0 776.25n 1 776.5n 0 776.75n 1 777n 0 777.25n 1
+ 777.5n 0 777.75n 1 778n 0 778.25n 1 778.5n 0 778.75n 1 779n 0 779.25n 1
+ 779.5n 0 779.75n 1 780n 0 780.25n 1 780.5n 0 780.75n 1 781n 0 781.25n 1
+ 781.5n 0 781.75n 1 782n 0 782.25n 1 782.5n 0 782.75n 1 783n 0 783.25n 1
+ 783.5n 0 783.75n 1 784n 0 784.25n 1 784.5n 0 784.75n 1 785n 0 785.25n 1
+ 785.5n 0 785.75n 1 786n 0 786.25n 1 786.5n 0 786.75n 1 787n 0 787.25n 1
+ 787.5n 0 787.75n 1 788n 0 788.25n 1 788.5n 0 788.75n 1 789n 0 789.25n 1
+ 789.5n 0 789.75n 1 790n 0 790.25n 1 790.5n 0 790.75n 1 791n 0 791.25n 1
+ 791.5n 0 791.75n 1 792n 0 792.25n 1 792.5n 0 792.75n 1 793n 0 793.25n 1
+ 793.5n 0 793.75n 1 794n 0 794.25n 1 794.5n 0 794.75n 1 795n 0 795.25n 1
+ 795.5n 0 795.75n 1 796n 0 796.25n 1 796.5n 0 796.75n 1 797n 0 797.25n 1
+ 797.5n 0 797.75n 1 798n 0 798.25n 1 798.5n 0 798.75n 1 799n 0 799.25n 1
+ 799.5n 0 799.75n 1 800n 0 800.25n 1 800.5n 0 800.75n 1 801n 0 801.25n 1
+ 801.5n 0 801.75n 1 802n 0 802.25n 1 802.5n 0 802.75n 1 803n 0 803.25n 1
+ 803.5n 0 803.75n 1 804n 0 804.25n 1 804.5n 0 804.75n 1 805n 0 805.25n 1
+ 805.5n 0 805.75n 1 806n 0 806.25n 1 806.5n 0 806.75n 1 807n 0 807.25n 1
+ 807.5n 0 807.75n 1 808n 0 808.25n 1 808.5n 0 808.75n 1 809n 0 809.25n 1
+ 809.5n 0 809.75n 1 810n 0 810.25n 1 810.5n 0 810.75n 1 811n 0 811.25n 1
+ 811.5n 0 811.75n 1 812n 0 812.25n 1 812.5n 0 812.75n 1 813n 0 813.25n 1
+ 813.5n 0 813.75n 1 814n 0 814.25n 1 814.5n 0 814.75n 1 815n 0 815.25n 1
+ 815.5n 0 815.75n 1 816n 0 816.25n 1 816.5n 0 816.75n 1 817n 0 817.25n 1
+ 817.5n 0 817.75n 1 818n 0 818.25n 1 818.5n 0 818.75n 1 819n 0 819.25n 1
+ 819.5n 0 819.75n 1 820n 0 820.25n 1 820.5n 0 820.75n 1 821n 0 821.25n 1
+ 821.5n 0 821.75n 1 822n 0 822.25n 1 822.5n 0 822.75n 1 823n 0 823.25n 1
+ 823.5n 0 823.75n 1 824n 0 824.25n 1 824.5n 0 824.75n 1 825n 0 825.25n 1
+ 825.5n 0 825.75n 1 826n 0 826.25n 1 826.5n 0 826.75n 1 827n 0 827.25n 1
+ 827.5n 0 827.75n 1 828n 0 828.25n 1 828.5n 0 828.75n 1 829n 0 829.25n 1
+ 829.5n 0 829.75n 1 830n 0 830.25n 1 830.5n 0 830.75n 1 831n 0 831.25n 1
+ 831.5n 0 831.75n 1 832n 0 832.25n 1 832.5n 0 832.75n 1 833n 0 833.25n 1
+ 833.5n 0 833.75n 1 834n 0 834.25n 1 834.5n 0 834.75n 1 835n 0 835.25n 1
+ 835.5n 0 835.75n 1 836n 0 836.25n 1 836.5n 0 836.75n 1 837n 0 837.25n 1
+ 837.5n 0 837.75n 1 838n 0 838.25n 1 838.5n 0 838.75n 1 839n 0 839.25n 1
+ 839.5n 0 839.75n 1 840n 0 840.25n 1 840.5n 0 840.75n 1 841n 0 841.25n 1
+ 841.5n 0 841.75n 1 842n 0 842.25n 1 842.5n 0 842.75n 1 843n 0 843.25n 1
+ 843.5n 0 843.75n 1 844n 0 844.25n 1 844.5n 0 844.75n 1 845n 0 845.25n 1
+ 845.5n 0 845.75n 1 846n 0 846.25n 1 846.5n 0 846.75n 1 847n 0 847.25n 1
+ 847.5n 0 847.75n 1 848n 0 848.25n 1 848.5n 0 848.75n 1 849n 0 849.25n 1
+ 849.5n 0 849.75n 1 850n 0 850.25n 1 850.5n 0 850.75n 1 851n 0 851.25n 1
+ 851.5n 0 851.75n 1 852n 0 852.25n 1 852.5n 0 852.75n 1 853n 0 853.25n 1
+ 853.5n 0 853.75n 1 854n 0 854.25n 1 854.5n 0 854.75n 1 855n 0 855.25n 1
+ 855.5n 0 855.75n 1 856n 0 856.25n 1 856.5n 0 856.75n 1 857n 0 857.25n 1
+ 857.5n 0 857.75n 1 858n 0 858.25n 1 858.5n 0 858.75n 1 859n 0 859.25n 1
+ 859.5n 0 859.75n 1 860n 0 860.25n 1 860.5n 0 860.75n 1 861n 0 861.25n 1
+ 861.5n 0 861.75n 1 862n 0 862.25n 1 862.5n 0 862.75n 1 863n 0 863.25n 1
+ 863.5n 0 863.75n 1 864n 0 864.25n 1 864.5n 0 864.75n 1 865n 0 865.25n 1
+ 865.5n 0 865.75n 1 866n 0 866.25n 1 866.5n 0 866.75n 1 867n 0 867.25n 1
+ 867.5n 0 867.75n 1 868n 0 868.25n 1 868.5n 0 868.75n 1 869n 0 869.25n 1
+ 869.5n 0 869.75n 1 870n 0 870.25n 1 870.5n 0 870.75n 1 871n 0 871.25n 1
+ 871.5n 0 871.75n 1 872n 0 872.25n 1 872.5n 0 872.75n 1 873n 0 873.25n 1
+ 873.5n 0 873.75n 1 874n 0 874.25n 1 874.5n 0 874.75n 1 875n 0 875.25n 1
+ 875.5n 0 875.75n 1 876n 0 876.25n 1 876.5n 0 876.75n 1 877n 0 877.25n 1
+ 877.5n 0 877.75n 1 878n 0 878.25n 1 878.5n 0 878.75n 1 879n 0 879.25n 1
+ 879.5n 0 879.75n 1 880n 0 880.25n 1 880.5n 0 880.75n 1 881n 0 881.25n 1
+ 881.5n 0 881.75n 1 882n 0 882.25n 1 882.5n 0 882.75n 1 883n 0 883.25n 1
+ 883.5n 0 883.75n 1 884n 0 884.25n 1 884.5n 0 884.75n 1 885n 0 885.25n 1
+ 885.5n 0 885.75n 1 886n 0 886.25n 1 886.5n 0 886.75n 1 887n 0 887.25n 1
+ 887.5n 0 887.75n 1 888n 0 888.25n 1 888.5n 0 888.75n 1 889n 0 889.25n 1
+ 889.5n 0 889.75n 1 890n 0 890.25n 1 890.5n 0 890.75n 1 891n 0 891.25n 1
+ 891.5n 0 891.75n 1 892n 0 892.25n 1 892.5n 0 892.75n 1 893n 0 893.25n 1
+ 893.5n 0 893.75n 1 894n 0 894.25n 1 894.5n 0 894.75n 1 895n 0 895.25n 1
+ 895.5n 0 895.75n 1 896n 0 896.25n 1 896.5n 0 896.75n 1 897n 0 897.25n 1
+ 897.5n 0 897.75n 1 898n 0 898.25n 1 898.5n 0 898.75n 1 899n 0 899.25n 1
+ 899.5n 0 899.75n 1 900n 0 900.25n 1 900.5n 0 900.75n 1 901n 0 901.25n 1
+ 901.5n 0 901.75n 1 902n 0 902.25n 1 902.5n 0 902.75n 1 903n 0 903.25n 1
+ 903.5n 0 903.75n 1 904n 0 904.25n 1 904.5n 0 904.75n 1 905n 0 905.25n 1
+ 905.5n 0 905.75n 1 906n 0 906.25n 1 906.5n 0 906.75n 1 907n 0 907.25n 1
+ 907.5n 0 907.75n 1 908n 0 908.25n 1 908.5n 0 908.75n 1 909n 0 909.25n 1
+ 909.5n 0 909.75n 1 910n 0 910.25n 1 910.5n 0 910.75n 1 911n 0 911.25n 1
+ 911.5n 0 911.75n 1 912n 0 912.25n 1 912.5n 0 912.75n 1 913n 0 913.25n 1
+ 913.5n 0 913.75n 1 914n 0 914.25n 1 914.5n 0 914.75n 1 915n 0 915.25n 1
+ 915.5n 0 915.75n 1 916n 0 916.25n 1 916.5n 0 916.75n 1 917n 0 917.25n 1
+ 917.5n 0 917.75n 1 918n 0 918.25n 1 918.5n 0 918.75n 1 919n 0 919.25n 1
+ 919.5n 0 919.75n 1 920n 0 920.25n 1 920.5n 0 920.75n 1 921n 0 921.25n 1
+ 921.5n 0 921.75n 1 922n 0 922.25n 1 922.5n 0 922.75n 1 923n 0 923.25n 1
+ 923.5n 0 923.75n 1 924n 0 924.25n 1 924.5n 0 924.75n 1 925n 0 925.25n 1
+ 925.5n 0 925.75n 1 926n 0 926.25n 1 926.5n 0 926.75n 1 927n 0 927.25n 1
+ 927.5n 0 927.75n 1 928n 0 928.25n 1 928.5n 0 928.75n 1 929n 0 929.25n 1
+ 929.5n 0 929.75n 1 930n 0 930.25n 1 930.5n 0 930.75n 1 931n 0 931.25n 1
+ 931.5n 0 931.75n 1 932n 0 932.25n 1 932.5n 0 932.75n 1 933n 0 933.25n 1
+ 933.5n 0 933.75n 1 934n 0 934.25n 1 934.5n 0 934.75n 1 935n 0 935.25n 1
+ 935.5n 0 935.75n 1 936n 0 936.25n 1 936.5n 0 936.75n 1 937n 0 937.25n 1
+ 937.5n 0 937.75n 1 938n 0 938.25n 1 938.5n 0 938.75n 1 939n 0 939.25n 1
+ 939.5n 0 939.75n 1 940n 0 940.25n 1 940.5n 0 940.75n 1 941n 0 941.25n 1
+ 941.5n 0 941.75n 1 942n 0 942.25n 1 942.5n 0 942.75n 1 943n 0 943.25n 1
+ 943.5n 0 943.75n 1 944n 0 944.25n 1 944.5n 0 944.75n 1 945n 0 945.25n 1
+ 945.5n 0 945.75n 1 946n 0 946.25n 1 946.5n 0 946.75n 1 947n 0 947.25n 1
+ 947.5n 0 947.75n 1 948n 0 948.25n 1 948.5n 0 948.75n 1 949n 0 949.25n 1
+ 949.5n 0 949.75n 1 950n 0 950.25n 1 950.5n 0 950.75n 1 951n 0 951.25n 1
+ 951.5n 0 951.75n 1 952n 0 952.25n 1 952.5n 0 952.75n 1 953n 0 953.25n 1
+ 953.5n 0 953.75n 1 954n 0 954.25n 1 954.5n 0 954.75n 1 955n 0 955.25n 1
+ 955.5n 0 955.75n 1 956n 0 956.25n 1 956.5n 0 956.75n 1 957n 0 957.25n 1
+ 957.5n 0 957.75n 1 958n 0 958.25n 1 958.5n 0 958.75n 1 959n 0 959.25n 1
+ 959.5n 0 959.75n 1 960n 0 960.25n 1 960.5n 0 960.75n 1 961n 0 961.25n 1
+ 961.5n 0 961.75n 1 962n 0 962.25n 1 962.5n 0 962.75n 1 963n 0 963.25n 1
+ 963.5n 0 963.75n 1 964n 0 964.25n 1 964.5n 0 964.75n 1 965n 0 965.25n 1
+ 965.5n 0 965.75n 1 966n 0 966.25n 1 966.5n 0 966.75n 1 967n 0 967.25n 1
+ 967.5n 0 967.75n 1 968n 0 968.25n 1 968.5n 0 968.75n 1 969n 0 969.25n 1
+ 969.5n 0 969.75n 1 970n 0 970.25n 1 970.5n 0 970.75n 1 971n 0 971.25n 1
+ 971.5n 0 971.75n 1 972n 0 972.25n 1 972.5n 0 972.75n 1 973n 0 973.25n 1
+ 973.5n 0 973.75n 1 974n 0 974.25n 1 974.5n 0 974.75n 1 975n 0 975.25n 1
+ 975.5n 0 975.75n 1 976n 0 976.25n 1 976.5n 0 976.75n 1 977n 0 977.25n 1
+ 977.5n 0 977.75n 1 978n 0 978.25n 1 978.5n 0 978.75n 1 979n 0 979.25n 1
+ 979.5n 0 979.75n 1 980n 0 980.25n 1 980.5n 0 980.75n 1 981n 0 981.25n 1
+ 981.5n 0 981.75n 1 982n 0 982.25n 1 982.5n 0 982.75n 1 983n 0 983.25n 1
+ 983.5n 0 983.75n 1 984n 0 984.25n 1 984.5n 0 984.75n 1 985n 0 985.25n 1
+ 985.5n 0 985.75n 1 986n 0 986.25n 1 986.5n 0 986.75n 1 987n 0 987.25n 1
+ 987.5n 0 987.75n 1 988n 0 988.25n 1 988.5n 0 988.75n 1 989n 0 989.25n 1
+ 989.5n 0 989.75n 1 990n 0 990.25n 1 990.5n 0 990.75n 1 991n 0 991.25n 1
+ 991.5n 0 991.75n 1 992n 0 992.25n 1 992.5n 0 992.75n 1 993n 0 993.25n 1
+ 993.5n 0 993.75n 1 994n 0 994.25n 1 994.5n 0 994.75n 1 995n 0 995.25n 1
+ 995.5n 0 995.75n 1 996n 0 996.25n 1 996.5n 0 996.75n 1 997n 0 997.25n 1
+ 997.5n 0 997.75n 1 998n 0 998.25n 1 998.5n 0 998.75n 1 999n 0 999.25n 1
+ 999.5n 0 999.75n 1 1000n 0 1000.25n 1 1000.5n 0 1000.75n 1 1001n 0 1001.25n 1
+ 1001.5n 0 1001.75n 1 1002n 0 1002.25n 1 1002.5n 0 1002.75n 1 1003n 0 1003.25n 1
+ 1003.5n 0 1003.75n 1 1004n 0 1004.25n 1 1004.5n 0 1004.75n 1 1005n 0 1005.25n 1
+ 1005.5n 0 1005.75n 1 1006n 0 1006.25n 1 1006.5n 0 1006.75n 1 1007n 0 1007.25n 1
+ 1007.5n 0 1007.75n 1 1008n 0 1008.25n 1 1008.5n 0 1008.75n 1 1009n 0 1009.25n 1
+ 1009.5n 0 1009.75n 1 1010n 0 1010.25n 1 1010.5n 0 1010.75n 1 1011n 0 1011.25n 1
+ 1011.5n 0 1011.75n 1 1012n 0 1012.25n 1 1012.5n 0 1012.75n 1 1013n 0 1013.25n 1
+ 1013.5n 0 1013.75n 1 1014n 0 1014.25n 1 1014.5n 0 1014.75n 1 1015n 0 1015.25n 1
+ 1015.5n 0 1015.75n 1 1016n 0 1016.25n 1 1016.5n 0 1016.75n 1 1017n 0 1017.25n 1
+ 1017.5n 0 1017.75n 1 1018n 0 1018.25n 1 1018.5n 0 1018.75n 1 1019n 0 1019.25n 1
+ 1019.5n 0 1019.75n 1 1020n 0 1020.25n 1 1020.5n 0 1020.75n 1 1021n 0 1021.25n 1
+ 1021.5n 0 1021.75n 1 1022n 0 1022.25n 1 1022.5n 0 1022.75n 1 1023n 0 1023.25n 1
+ 1023.5n 0 1023.75n 1 1024n 0 1024.25n 1 1024.5n 0 1024.75n 1 1025n 0 1025.25n 1
+ 1025.5n 0 1025.75n 1 1026n 0 1026.25n 1 1026.5n 0 1026.75n 1 1027n 0 1027.25n 1
+ 1027.5n 0 1027.75n 1 1028n 0 1028.25n 1 1028.5n 0 1028.75n 1 1029n 0 1029.25n 1
+ 1029.5n 0 1029.75n 1 1030n 0 1030.25n 1 1030.5n 0 1030.75n 1 1031n 0 1031.25n 1
+ 1031.5n 0 1031.75n 1 1032n 0 1032.25n 1 1032.5n 0 1032.75n 1 1033n 0 1033.25n 1
+ 1033.5n 0 1033.75n 1 1034n 0 1034.25n 1 1034.5n 0 1034.75n 1 1035n 0 1035.25n 1
+ 1035.5n 0 1035.75n 1 1036n 0 1036.25n 1 1036.5n 0 1036.75n 1 1037n 0 1037.25n 1
+ 1037.5n 0 1037.75n 1 1038n 0 1038.25n 1 1038.5n 0 1038.75n 1 1039n 0 1039.25n 1
+ 1039.5n 0 1039.75n 1 1040n 0 1040.25n 1 1040.5n 0 1040.75n 1 1041n 0 1041.25n 1
+ 1041.5n 0 1041.75n 1 1042n 0 1042.25n 1 1042.5n 0 1042.75n 1 1043n 0 1043.25n 1
+ 1043.5n 0 1043.75n 1 1044n 0 1044.25n 1 1044.5n 0 1044.75n 1 1045n 0 1045.25n 1
+ 1045.5n 0 1045.75n 1 1046n 0 1046.25n 1 1046.5n 0 1046.75n 1 1047n 0 1047.25n 1
+ 1047.5n 0 1047.75n 1 1048n 0 1048.25n 1 1048.5n 0 1048.75n 1 1049n 0 1049.25n 1
+ 1049.5n 0 1049.75n 1 1050n 0 1050.25n 1 1050.5n 0 1050.75n 1 1051n 0 1051.25n 1
+ 1051.5n 0 1051.75n 1 1052n 0 1052.25n 1 1052.5n 0 1052.75n 1 1053n 0 1053.25n 1
+ 1053.5n 0 1053.75n 1 1054n 0 1054.25n 1 1054.5n 0 1054.75n 1 1055n 0 1055.25n 1
+ 1055.5n 0 1055.75n 1 1056n 0 1056.25n 1 1056.5n 0 1056.75n 1 1057n 0 1057.25n 1
+ 1057.5n 0 1057.75n 1 1058n 0 1058.25n 1 1058.5n 0 1058.75n 1 1059n 0 1059.25n 1
+ 1059.5n 0 1059.75n 1 1060n 0 1060.25n 1 1060.5n 0 1060.75n 1 1061n 0 1061.25n 1
+ 1061.5n 0 1061.75n 1 1062n 0 1062.25n 1 1062.5n 0 1062.75n 1 1063n 0 1063.25n 1
+ 1063.5n 0 1063.75n 1 1064n 0 1064.25n 1 1064.5n 0 1064.75n 1 1065n 0 1065.25n 1
+ 1065.5n 0 1065.75n 1 1066n 0 1066.25n 1 1066.5n 0 1066.75n 1 1067n 0 1067.25n 1
+ 1067.5n 0 1067.75n 1 1068n 0 1068.25n 1 1068.5n 0 1068.75n 1 1069n 0 1069.25n 1
+ 1069.5n 0 1069.75n 1 1070n 0 1070.25n 1 1070.5n 0 1070.75n 1 1071n 0 1071.25n 1
+ 1071.5n 0 1071.75n 1 1072n 0 1072.25n 1 1072.5n 0 1072.75n 1 1073n 0 1073.25n 1
+ 1073.5n 0 1073.75n 1 1074n 0 1074.25n 1 1074.5n 0 1074.75n 1 1075n 0 1075.25n 1
+ 1075.5n 0 1075.75n 1 1076n 0 1076.25n 1 1076.5n 0 1076.75n 1 1077n 0 1077.25n 1
+ 1077.5n 0 1077.75n 1 1078n 0 1078.25n 1 1078.5n 0 1078.75n 1 1079n 0 1079.25n 1
+ 1079.5n 0 1079.75n 1 1080n 0 1080.25n 1 1080.5n 0 1080.75n 1 1081n 0 1081.25n 1
+ 1081.5n 0 1081.75n 1 1082n 0 1082.25n 1 1082.5n 0 1082.75n 1 1083n 0 1083.25n 1
+ 1083.5n 0 1083.75n 1 1084n 0 1084.25n 1 1084.5n 0 1084.75n 1 1085n 0 1085.25n 1
+ 1085.5n 0 1085.75n 1 1086n 0 1086.25n 1 1086.5n 0 1086.75n 1 1087n 0 1087.25n 1
+ 1087.5n 0 1087.75n 1 1088n 0 1088.25n 1 1088.5n 0 1088.75n 1 1089n 0 1089.25n 1
+ 1089.5n 0 1089.75n 1 1090n 0 1090.25n 1 1090.5n 0 1090.75n 1 1091n 0 1091.25n 1
+ 1091.5n 0 1091.75n 1 1092n 0 1092.25n 1 1092.5n 0 1092.75n 1 1093n 0 1093.25n 1
+ 1093.5n 0 1093.75n 1 1094n 0 1094.25n 1 1094.5n 0 1094.75n 1 1095n 0 1095.25n 1
+ 1095.5n 0 1095.75n 1 1096n 0 1096.25n 1 1096.5n 0 1096.75n 1 1097n 0 1097.25n 1
+ 1097.5n 0 1097.75n 1 1098n 0 1098.25n 1 1098.5n 0 1098.75n 1 1099n 0 1099.25n 1
+ 1099.5n 0 1099.75n 1 1100n 0 1100.25n 1 1100.5n 0 1100.75n 1 1101n 0 1101.25n 1
+ 1101.5n 0 1101.75n 1 1102n 0 1102.25n 1 1102.5n 0 1102.75n 1 1103n 0 1103.25n 1
+ 1103.5n 0 1103.75n 1 1104n 0 1104.25n 1 1104.5n 0 1104.75n 1 1105n 0 1105.25n 1
+ 1105.5n 0 1105.75n 1 1106n 0 1106.25n 1 1106.5n 0 1106.75n 1 1107n 0 1107.25n 1
+ 1107.5n 0 1107.75n 1 1108n 0 1108.25n 1 1108.5n 0 1108.75n 1 1109n 0 1109.25n 1
+ 1109.5n 0 1109.75n 1 1110n 0 1110.25n 1 1110.5n 0 1110.75n 1 1111n 0 1111.25n 1
+ 1111.5n 0 1111.75n 1 1112n 0 1112.25n 1 1112.5n 0 1112.75n 1 1113n 0 1113.25n 1
+ 1113.5n 0 1113.75n 1 1114n 0 1114.25n 1 1114.5n 0 1114.75n 1 1115n 0 1115.25n 1
+ 1115.5n 0 1115.75n 1 1116n 0 1116.25n 1 1116.5n 0 1116.75n 1 1117n 0 1117.25n 1
+ 1117.5n 0 1117.75n 1 1118n 0 1118.25n 1 1118.5n 0 1118.75n 1 1119n 0 1119.25n 1
+ 1119.5n 0 1119.75n 1 1120n 0 1120.25n 1 1120.5n 0 1120.75n 1 1121n 0 1121.25n 1
+ 1121.5n 0 1121.75n 1 1122n 0 1122.25n 1 1122.5n 0 1122.75n 1 1123n 0 1123.25n 1
+ 1123.5n 0 1123.75n 1 1124n 0 1124.25n 1 1124.5n 0 1124.75n 1 1125n 0 1125.25n 1
+ 1125.5n 0 1125.75n 1 1126n 0 1126.25n 1 1126.5n 0 1126.75n 1 1127n 0 1127.25n 1
+ 1127.5n 0 1127.75n 1 1128n 0 1128.25n 1 1128.5n 0 1128.75n 1 1129n 0 1129.25n 1
+ 1129.5n 0 1129.75n 1 1130n 0 1130.25n 1 1130.5n 0 1130.75n 1 1131n 0 1131.25n 1
+ 1131.5n 0 1131.75n 1 1132n 0 1132.25n 1 1132.5n 0 1132.75n 1 1133n 0 1133.25n 1
+ 1133.5n 0 1133.75n 1 1134n 0 1134.25n 1 1134.5n 0 1134.75n 1 1135n 0 1135.25n 1
+ 1135.5n 0 1135.75n 1 1136n 0 1136.25n 1 1136.5n 0 1136.75n 1 1137n 0 1137.25n 1
+ 1137.5n 0 1137.75n 1 1138n 0 1138.25n 1 1138.5n 0 1138.75n 1 1139n 0 1139.25n 1
+ 1139.5n 0 1139.75n 1 1140n 0 1140.25n 1 1140.5n 0 1140.75n 1 1141n 0 1141.25n 1
+ 1141.5n 0 1141.75n 1 1142n 0 1142.25n 1 1142.5n 0 1142.75n 1 1143n 0 1143.25n 1
+ 1143.5n 0 1143.75n 1 1144n 0 1144.25n 1 1144.5n 0 1144.75n 1 1145n 0 1145.25n 1
+ 1145.5n 0 1145.75n 1 1146n 0 1146.25n 1 1146.5n 0 1146.75n 1 1147n 0 1147.25n 1
+ 1147.5n 0 1147.75n 1 1148n 0 1148.25n 1 1148.5n 0 1148.75n 1 1149n 0 1149.25n 1
+ 1149.5n 0 1149.75n 1 1150n 0
+ )
rwake wake 0 1k
